Modulator and mismatch study
============================

We ran the reference model in ``model/`` again for the figures that the
first reference gives for its modulator and its segmented scramblers (R.
Adams, K. Q. Nguyen and K. Sweetland, "A 113-dB SNR Oversampling DAC with
Segmented Noise-Shaped Scrambling", sections II and II.A). Every figure below
comes from ``.venv/bin/python -m model.study`` (``python -m model.study PART``
for one part), with the model's SNR method: 2^18 clocks after 4,096 clocks of
settling, a tone of 43 cycles in the record, a periodic Hann window, the
signal in bins 41 to 45 and the noise in bins 2 to 853 (47 Hz to 20 kHz)
without those, harmonics included. The random draws use
``numpy.random.default_rng(seed)`` with seeds 0 to 39.

.. list-table::
   :header-rows: 1

   * - Figure
     - Paper
     - Ours
     - Run
   * - Modulator SNR, ideal elements
     - 125 dB (section II)
     - 133.16 dB at -1 dBFS over 20 kHz, 125.43 dB at -5 dBFS over 24 kHz
     - ``ideal``
   * - Random element error of 1%, scramblers on
     - 110 dB (section II.A)
     - median 110.06 dB, worst 105.77 dB, 40 of 40 at 100 dB or more
     - ``mismatch``, seeds 0 to 39
   * - Segment gain error that still gives 110 dB
     - 1% (section II.A)
     - 122.6 dB at ±1%, 110 dB reached between 3 and 5%
     - ``gain``
   * - Stuck last-stage swapper 0 at 0.3% unit mismatch, samples at 100 dB
       or more
     - none
     - 40 of 40 without the fault, 11 of 40 with it in B, 39 of 40 with it
       in C (a miss)
     - ``stuck``, seeds 0 to 39

Ideal modulator
---------------

``python -m model.study ideal``, no random draw. The model column is the
model's own ``snr`` on the element bits with ideal weights, and the 24 kHz
columns take the noise from bins 2 to 1024 instead, the whole band of OSR 128
at 48 kHz. The closed form is ``model.closed_form_snr_db`` at the band's OSR
(153.6 and 128).

=======  ===========  ===========  ===========  ===========  =====
Level    Model        Closed form  Model        Closed form  A
(dBFS)   20 kHz (dB)  20 kHz (dB)  24 kHz (dB)  24 kHz (dB)
=======  ===========  ===========  ===========  ===========  =====
-100     32.54        34.31        29.35        30.35        30-33
-90      42.50        44.31        38.95        40.35        30-33
-80      53.74        54.31        49.76        50.35        30-33
-70      63.91        64.31        60.67        60.35        30-33
-60      74.16        74.31        70.12        70.35        30-33
-50      84.35        84.31        80.25        80.35        30-33
-40      94.74        94.31        91.05        90.35        30-33
-30      104.38       104.31       99.77        100.35       29-34
-20      114.38       114.31       110.89       110.35       27-36
-10      124.62       124.31       120.41       120.35       20-43
-6       128.01       128.31       124.46       124.35       14-49
-5       129.16       129.31       125.43       125.35       12-51
-4       130.16       130.31       126.60       126.35       10-53
-3       131.45       131.31       128.04       127.35       7-56
-2       132.27       132.31       128.01       128.35       5-58
-1       133.16       133.31       129.48       129.35       2-61
-0.5     133.57       133.81       129.23       129.85       0-63
0        46.28        134.31       46.25        130.35       0-63
=======  ===========  ===========  ===========  ===========  =====

The column A gives the lowest and highest quantizer level in the run. The
paper gives 125 dB as the modulator's theoretical SNR. Ours is 133.16 dB at
-1 dBFS in the 20 kHz band, 0.15 dB under the closed form of 133.31 dB.

What we can show is that the model follows the closed form within 0.7 dB
from -80 to -0.5 dBFS in both bands, and that it overloads at 0 dBFS, where
the quantizer sits on both rails and the SNR drops to 46 dB. At -90 and
-100 dBFS the model reads up to 1.8 dB under the closed form, likely because
the quantizer then only moves between levels 30 and 33 and its error is no
longer white.

The closed form's 133.3 dB and the paper's 125 dB differ by 8.3 dB. Part of
it is the band. The whole 24 kHz band of OSR 128 holds 3.96 dB more noise
than our 20 kHz (50 log10(24/20)), and at 0 dBFS the closed form then reads
130.3 dB, the usual textbook figure for a second-order 6-bit modulator at
OSR 128. The remaining 5.3 dB would be the level. The closed form reaches
125 dB at -5.35 dBFS in the 24 kHz band (the model reads 125.43 dB at
-5 dBFS), or at -9.31 dBFS in our 20 kHz band. The paper states neither the
level nor the band of its 125 dB, so this reading, a 24 kHz band and a tone
about 5 dB under full scale, is only a likely one.

Random element mismatch
-----------------------

``python -m model.study mismatch``, seeds 0 to 39, tone at -1 dBFS. Each of
the 24 element weights is drawn once per seed as its nominal weight (4 or 1)
times 1 + σn, with n standard normal, B elements first. Every σ uses the same
40 patterns, scaled, and the scramblers-on and scramblers-off columns use the
same weights. One element-bit stream of each kind serves all 160 draws,
because the stream does not depend on the element currents.

=====  ==========  ===========  ===========  ==========  ===========  ===========
σ      On, worst   On, median   On, best     On,         Off, median  Off,
(%)    (dB)        (dB)         (dB)         ≥ 100 dB    (dB)         ≥ 100 dB
=====  ==========  ===========  ===========  ==========  ===========  ===========
0.25   117.68      121.76       127.18       40/40       67.85        0/40
0.5    111.76      116.00       121.99       40/40       61.83        0/40
1      105.77      110.06       116.17       40/40       55.81        0/40
2      99.76       104.05       110.17       37/40       49.78        0/40
=====  ==========  ===========  ===========  ==========  ===========  ===========

With the scramblers off the worst and best of the 40 were 48.01 and
61.77 dB at 1% (60.05 and 73.81 dB at 0.25%, 42.00 and 55.75 dB at 2%).

The paper says that random errors up to 1% across the array still give
110 dB. Our median at 1% is 110.06 dB, so the two agree if the paper's figure
is a typical part, and our worst of 40 is 4.3 dB lower. The paper does not
say whether its 1% is the σ of an element or of a unit source. If it were
per unit, the element σ in our array would be smaller (a B element has eight
units and a C element two), and our figures would be higher. Every doubling of σ costs
5.8 to 6.0 dB, so the mismatch noise is well above the modulator's own noise
at every σ in the table. Without scrambling the thermometer's static error
gives harmonics of the tone, and no sample comes near 100 dB.

Gain error between the segments
-------------------------------

``python -m model.study gain``, no random draw, tone at -1 dBFS, every B
element at 4(1 + g) and every C element at 1, scramblers on.

=======  ========
g (%)    SNR (dB)
=======  ========
-5       108.64
-2       116.82
-1       122.68
0        133.16
0.25     130.85
0.5      127.52
1        122.63
2        117.05
3        113.69
5        109.46
10       103.87
=======  ========

The paper's simulations keep 110 dB with gain errors up to 1%. We read
122.6 dB at ±1%, and the SNR falls to 110 dB between 3 and 5% (between 2 and
5% for a negative g, where 3% was not run). A gain error leaves
(1 + g)(2A - 64) - 2gC at the output (in units of a C element), so the only
added error is the splitter's first-order shaped C, scaled by g.
The paper does not say what else its simulation held (level, element
mismatch), so we cannot tell why its limit is tighter than ours.

Stuck swapper
-------------

``python -m model.study stuck``, seeds 0 to 39, tone at -1 dBFS, σ = 0.3%.
The model's hook ``model.run(x, stuck=(scrambler, stage, swapper))`` holds
the state bit of swapper 0 of the last stage at 0 (stage 3 of scrambler B,
stage 2 of scrambler C). Two draws were run. The unit-tile draw gives each
unit source σ = 0.3% and sums them as the array does, one unit per subcell in
a C cell and four in a B cell, so an element has σ of 0.21% (C) or 0.11% (B).
The element draw is the one of the mismatch table at σ = 0.3%.

==========  ========  =========  ==========  ========  ==========
Draw        Fault     Worst      Median      Best      ≥ 100 dB
                      (dB)       (dB)        (dB)
==========  ========  =========  ==========  ========  ==========
unit tiles  none      122.90     127.20      130.08    40/40
unit tiles  B         80.17      89.74       115.01    11/40
unit tiles  C         99.95      108.42      129.02    39/40
elements    none      116.14     120.27      125.92    40/40
elements    B         71.43      82.14       115.71    3/40
elements    C         97.29      110.57      125.07    39/40
==========  ========  =========  ==========  ========  ==========

A stuck swapper in the last stage of scrambler B is caught by ``snr_yield``
(36 of 40): 11 of 40 pass with unit tiles, 3 of 40 with the element draw.
The same fault in scrambler C is a miss. It still passes 39 of 40 in both
draws. A stuck swapper leaves the mismatch of its two output lines unshaped,
and that error likely scales with the pair's absolute weight difference,
which is larger in B than in C.

Run time and tests
------------------

The run of the tables above took 56 s of wall time on 8 cores. Its CPU time
was 178 s, more than the wall time because numpy spreads the weighted sums
over threads. Of the CPU time the ideal part took 26 s, the mismatch part
85 s, the gain part 3 s and the stuck part 62 s (it runs two more streams).
One model run of 4,096 + 2^18 clocks takes 1 to 2 s, and one SNR on a reused
stream about 30 ms of wall time.

``tests/test_study.py`` checks the study's own functions (the draws by seed,
the gain-error weights, the pass count at and just below 100 dB, worst and
median in either order, the band SNR against ``model.snr``, the fast weighted
sum against ``model.output``) and that missing or bad input fails. It does not
run the study.

Not run
-------

* Gain error and element mismatch together, and any level other than
  -1 dBFS for the mismatch, gain and stuck parts.
* Swappers other than swapper 0 of the last stage, or a state bit stuck at 1.
* Device noise (``noise_density`` was 0 throughout).
* Element-bit streams from the Verilog in Icarus; every stream here is the
  model's.
* Weights from a Monte Carlo run of the extracted array.
* The 44.1 kHz rate and A-weighting.
