Logic failures
==============

Stop code spread at quarter-LSB resolution
------------------------------------------

Each search reading is the sum of four conversions dithered by a quarter LSB, so it
resolves the ``lpf`` voltage to a quarter LSB and no finer. The second difference
``x(c) - 2x(c-2) + x(c-4)`` then carries up to two quarter LSB of quantization error
(about 0.7 rms), besides the ``lpf`` noise. With the typical ``dcoc`` transfer the second
difference at -20 dBm is 7.1 quarter LSB at code 249 and 9.5 at code 250, so the limit of 8
has about one quarter LSB of margin on either side. A Python replica of the search, run over
300 noise draws of 0.05 LSB rms, stops at code 250 in 92 % of the draws, at 249 in 5 % and at
251 in 3 %. Code 250 is the only stop code within two codes of M_opt for both 1.0 and 2.0 µA of
front-end noise, so the single limit serves that whole range in about nine draws out of ten.

The first logic bench runs used the linear stand-in transfer (0.15 V and 1.5 mV/µA). There
the search started at code 250 stopped at 251, one code past the model's first code at the
limit, and the -22 dBm search stopped at the even code 252. Both came from the same
quantization error.

The logic was not changed, because the reading and the two-code difference are fixed by the
architecture. A steeper ``lpf`` slope or a difference over readings four codes apart would
widen the margin in proportion.
