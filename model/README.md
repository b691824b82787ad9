# Reference model

The model is the bit-exact reference for the digital side of the DAC. Every clock of 6.144 MHz takes one signed 24-bit PCM word `x`, runs it through a second-order modulator with a 6-bit quantizer, splits the level `A` into a coarse part `B` for the 16 elements of weight 4 and a fine part `C` for the 8 elements of weight 1, decodes both to thermometer lines and scrambles those in two butterfly scramblers. The scrambler outputs `DB` and `DC` are the element bits that drive the array. The Verilog in `rtl/` must produce the same `A`, `B`, `C`, `DB` and `DC` on every clock, and we compare the two through the vector files below.

All arithmetic is on Python integers. Values in the modulator are fixed point with 18 fractional bits, so one quantizer LSB is 2^18.

## Datapath

| Step | State (reset value) | Per clock |
|---|---|---|
| Modulator | `e1`, `e2` (0) | `u = x + 8257536`, `v = u - 2 e1 + e2`, `A = floor((v + 2^17) / 2^18)` clamped to 0..63, `e = A 2^18 - v` clamped to -2^20..2^20-1, then `e2 = e1`, `e1 = e` |
| Splitter | `s` (0) | `t = A + s`, `B = t >> 2`, `s = t & 3`, `C = A - 4B` |
| Thermometers | none | `TB[i] = 1` for `i < B` (16 lines), `TC[i] = 1` for `i < C + 4` (8 lines) |
| Scramblers | one `q` per swapper (0) | stage `k` pairs line `i` with line `i + 2^k` for every `i` with bit `k` clear |

The constant 8257536 is 31.5 LSB, the middle of the 64 levels. `B` stays in 0..16 and `C` in -3..3, and `4B + C = A` on every clock. On ideal elements the differential output is `4 (2 sum(DB) - 16) + (2 sum(DC) - 8) = 2A - 64` units.

Within a stage the swappers are numbered from 0 in the order of their lower line. A swapper passes its two inputs through when they are equal. When exactly one is 1, it puts the 1 on the lower output if `q = 0` and on the upper output if `q = 1`, and then toggles `q`. The 16-line scrambler has 4 stages of 8 swappers and the 8-line scrambler 3 stages of 4.

## Using the model

```python
import model

streams = model.run(model.tone(-1.0))        # x, A, B, C, DB (n x 16), DC (n x 8)
y = model.output(streams.DB, streams.DC)     # 2A - 64 on ideal elements
print(model.snr(y).snr_db)
```

`model.run(x, scrambled=False)` gives the thermometer lines as element bits. `model.run(x, stuck=("B", 2, 5))` holds the state bit of swapper 5 in stage 2 of scrambler B at 0, which is how the planted swapper fault looks to the model. An input outside -2^23..2^23-1, or one that is not an integer, raises `ValueError`.

`model.Modulator`, `model.Splitter` and `model.Scrambler` step one clock at a time and are the plain form of the rules above. `model.scramble` runs a scrambler over a whole stream at once, using the fact that a swapper's `q` is the parity of the earlier clocks on which its inputs differed. The tests check it against `model.Scrambler` clock by clock, including a stuck swapper.

A run over 4,096 + 2^18 clocks took 1.0 to 1.9 s in our runs, of which the modulator loop is a third to a half.

## Vector files

    python -m model.vectors            # writes tests/cases/vectors_*.txt
    python -m model.vectors FOLDER     # or into FOLDER

| File | Input | Clocks |
|---|---|---|
| `vectors_sine.txt` | -1 dBFS tone | 8,192 |
| `vectors_silence.txt` | `x = 0` | 4,096 |
| `vectors_full_scale.txt` | `x = 2^23 - 1`, then `x = -2^23` | 2,048 + 2,048 |
| `vectors_overload.txt` | 0 dBFS tone | 4,096 |
| `vectors_random.txt` | uniform over the 24-bit range, `numpy.random.default_rng(5)` | 4,096 |

The first line of each file says that it is generated and by which command, and the second names the columns. Every further line is one clock from clock 0, as `x A B C DB DC`, with `x`, `A`, `B` and `C` in decimal, `DB` as 16 characters from `DB[15]` down to `DB[0]` and `DC` as 8 characters from `DC[7]` down to `DC[0]`. For example the first clock of silence reads `0 32 8 0 0000000011111111 00001111`. A test regenerates the files and fails if the committed copies differ.

The tones are `round(a sin(2 pi 43 n / 2^18))` with `a = 10^(L/20) 2^23`, rounded half to even. At 0 dBFS the sample at clock 1524 rounds to 2^23, one above the largest code, so `model.tone` holds it at 2^23 - 1.

## SNR

The SNR is measured on a 1007.8 Hz tone (43 cycles in the record) at fs = 6.144 MHz. The modulator runs 4,096 clocks to settle, and the record is the last 2^18 samples of the output. The record gets a periodic Hann window, and the power per bin is taken from its FFT, scaled so that a sine of amplitude `a` sums to `a^2 / 2` over its bins.

| Quantity | Bins |
|---|---|
| Signal | 41 to 45 |
| Noise | 2 to 853 (20 kHz), without 41 to 45 |

Harmonics and idle tones count as noise. `model.snr(y, noise_density=S)` adds device noise as a one-sided density `S` in output units squared per hertz (A^2/Hz when `y` is in amperes), either one number or an array over the bins 0 to 2^17. Each noise bin gets its expected share `S fs / 2^18`, so the result is repeatable and does not depend on a random draw.

Two checks go with it. `model.closed_form_snr_db()` is the textbook figure of a second-order modulator with a 6-bit quantizer of LSB 1, full scale ±32 LSB, signal `a^2 / 2` with `a = 32 10^(-1/20)` and noise `(1/12) pi^4 / (5 OSR^5)` at OSR 153.6, which gives 133.3 dB at -1 dBFS. `model.sine_fit_power(y)` fits `a sin + b cos` at the tone frequency by least squares and must agree with the FFT's signal power within 0.1 dB.

## Monte Carlo post script

`benches/snr.py` is the post script of the Monte Carlo array bench. It reads the 48 subcell currents that the deck prints as `i_b<cell>_<subcell> = value` (cells 0 to 15) and `i_c<cell>_<subcell> = value` (cells 0 to 7) in amperes, through `benches/readings.py`, and an element-bit stream with one `DB DC` line per clock, in the format of the last two columns of the vector files. Full vector lines and `#` comments are accepted as well.

    .venv/bin/python benches/snr.py --log run.log --stream bits.txt [--noise-density S]

| Input | Default |
|---|---|
| `--log` | `$SIGNOFF_DIR/run.log` |
| `--stream` | `$SNR_STREAM` |
| `--noise-density` (A^2/Hz, one-sided) | `$SNR_NOISE_DENSITY`, else 0 |

The weight of an element is the sum of its two subcells' currents, because each subcell carries the cell's bit for half a period. An element adds its weight to the output as a 1 and subtracts it as a 0.

| Figure | Meaning |
|---|---|
| `snr_db` | SNR of the scrambled stream, to 0.01 dB |
| `snr_pass` | 1 if `snr_db` as printed is 100 dB or more, else 0 |
| `snr_off_db` | SNR with the scramblers off, from the thermometer lines of the same `B` and `C` (the number of ones in `DB`, and in `DC` less 4) |
| `unit_current` | current of subcell 1 of C cell 0 |

The script exits with 1 and a one-line message when the log or the stream is missing or garbled, when the log has other than the 48 expected currents, when a current is not a finite positive number, or when the stream has fewer than 4,096 + 2^18 clocks.

## Checks

On the ideal elements the -1 dBFS tone measures 133.16 dB (`python -m pytest tests/test_snr.py`), 0.15 dB under the closed form of 133.31 dB, and a least-squares sine fit agrees with the FFT's signal power within 0.1 dB. The input enters the modulator with a gain of one, so 0 dBFS spans ±32 LSB around the mid-scale of 31.5 LSB and the -1 dBFS tone stays clear of the 64 levels.
