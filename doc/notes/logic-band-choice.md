# Logic: band choice by count difference

Band search first kept the band whose 64-cycle count lay nearer 64 by plain difference, and a tie went to the lower band. At N = 12 the target of 600 MHz sits 7.2% above band 5's centre and 5.6% below band 6's, so band 6 is the nearer. Its counts of 60 and 68 tie by difference, and the logic bench's 30% duty case locked in band 5 at code 226, near the top of the DAC. The bands are equal steps in frequency, so nearness is a ratio. The sequencer now keeps the upper band when the product of the two counts is below 64 squared, and the same case locks in band 6 at code 57. Where band 0 is never counted, a band-1 count up to 68 keeps band 1, from the 13% band step.
