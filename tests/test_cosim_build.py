# ---------------------------------------------------------------------------
# test_cosim_build.py: reuse of a logic build within a bench run
# ---------------------------------------------------------------------------
import cosim


def test_build_key_follows_the_preset():
    assert cosim.build_key(131072) == cosim.build_key(131072)
    assert cosim.build_key(131072) != cosim.build_key(131073)


def test_a_matching_build_is_used_again(tmp_path, monkeypatch):
    calls = []

    def fake_run(command, **options):
        calls.append(command)
        (tmp_path / "nevlock_cosim.so").write_bytes(b"")

        class Result:
            returncode = 0
            stdout = stderr = ""
        return Result()

    monkeypatch.setattr(cosim.subprocess, "run", fake_run)
    cosim.build(140000, tmp_path)
    cosim.build(140000, tmp_path)
    assert len(calls) == 1
    cosim.build(140008, tmp_path)
    assert len(calls) == 2
    assert any("COSIM_START=140008" in part for part in calls[-1])


def test_a_stale_build_is_made_again(tmp_path, monkeypatch):
    calls = []

    def fake_run(command, **options):
        calls.append(command)
        (tmp_path / "nevlock_cosim.so").write_bytes(b"")

        class Result:
            returncode = 0
            stdout = stderr = ""
        return Result()

    monkeypatch.setattr(cosim.subprocess, "run", fake_run)
    (tmp_path / "nevlock_cosim.so").write_bytes(b"")
    (tmp_path / "build.key").write_text("an older build")
    cosim.build(140000, tmp_path)
    assert len(calls) == 1


def test_a_failed_build_raises(tmp_path, monkeypatch):
    class Result:
        returncode = 2
        stdout = "make: *** [cosim] Error 1"
        stderr = ""

    monkeypatch.setattr(cosim.subprocess, "run", lambda command, **options: Result())
    try:
        cosim.build(140000, tmp_path)
    except cosim.CosimError as failure:
        assert "logic build failed" in str(failure)
    else:
        raise AssertionError("a failed build was taken")
    assert not (tmp_path / "build.key").exists()
