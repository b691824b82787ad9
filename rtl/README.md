# RTL

This is the Verilog of the digital side of the DAC. Every rising edge of `clk` takes one signed 24-bit PCM word `x` at 6.144 MHz and turns it into the 24 element bits that steer the current cells. The chain is the same as in the Python model in `model/`, and the two agree bit for bit on the vector files in `tests/cases/`.

| Module | File | Does |
|---|---|---|
| `modulator` | `modulator.v` | Second-order error-feedback modulator, NTF (1 - z^-1)^2, level `A` in 0..63 |
| `splitter` | `splitter.v` | First-order split of `A` into `B` (0..16, weight 4) and `C` (-3..3, weight 1) |
| `thermometer` | `thermometer.v` | Thermometer decoder, used for `B` (16 lines) and for `C + 4` (8 lines) |
| `swapper` | `swapper.v` | One swapper with its state bit |
| `butterfly` | `butterfly.v` | Butterfly scrambler of `LINES` lines in log2(`LINES`) stages of swappers |
| `digital_top` | `digital_top.v` | The whole chain with registered outputs |
| `tb_digital` | `tb_digital.v` | Icarus testbench (vector comparison and element-bit stream) |

The sources are plain Verilog-2005, so Icarus and yosys both read them. The testbench uses `$fatal`, which Icarus accepts in its Verilog-2005 mode.

## Top level

| Port | Direction | Width | Meaning |
|---|---|---|---|
| `clk` | in | 1 | Sample clock, one rising edge per sample |
| `rst` | in | 1 | Synchronous reset, active high |
| `x` | in | 24, signed | PCM input, -2^23 to 2^23 - 1 |
| `A` | out | 6 | Quantizer level, 0 to 63 |
| `B` | out | 5 | Coarse part, 0 to 16 |
| `C` | out | 3, signed | Fine part, -3 to 3 |
| `db` | out | 16 | Element bits of scrambler B |
| `dc` | out | 8 | Element bits of scrambler C |

The latency is one clock. The edge that samples `x[n]` updates every state once and loads `A`, `B`, `C`, `db` and `dc` of sample n into the output registers, where they stay until the next edge. For example, after reset with `x = 0` the first edge gives `A = 32`, `B = 8`, `C = 0`, `db = 0000000011111111` and `dc = 00001111`.

Everything between `x` and the output registers is combinational. The path runs through the 32-bit modulator sum, the splitter, a decoder and the four stages of scrambler B. Note that the array's latches expect the element bits to change on the falling edge of the array clock, so `clk` must be the inverted array clock when the block is placed next to the array.

## Registers

| Register | Where | Bits | Reset |
|---|---|---|---|
| `e1`, `e2` | `modulator` | 32 each, signed | 0 |
| `remainder` (the splitter state `s`) | `splitter` | 2 | 0 |
| `state` (the swapper bit `q`) | every `swapper`, 32 in scrambler B and 12 in scrambler C | 1 | 0 |
| `A`, `B`, `C`, `db`, `dc` | `digital_top` | 38 in all | 0 |

`rst` clears all of them. The error clamp keeps `e1` and `e2` inside -2^20..2^20-1, so 21 bits would hold them, but we keep 32-bit registers to stay with the 32-bit arithmetic of the model.

In scrambler B, swapper j of stage k sits in the generate scope `scrambler_b.stage[k].pair[j].swap`. It pairs line `i` with line `i + 2^k`, where `i` is `j` with a zero bit put in at position k. For example, swapper 0 of the last stage pairs lines 0 and 8 in scrambler B and lines 0 and 4 in scrambler C.

## Checking against the model

The testbench reads a vector file, drives `x` from its first column, and compares `A`, `B`, `C`, `db` and `dc` with the rest of the line on every clock:

    iverilog -g2005 -Wall -s tb_digital -o build/tb_digital.vvp rtl/*.v
    vvp -n build/tb_digital.vvp +vectors=tests/cases/vectors_sine.txt

It prints the first ten mismatches with their clock number, and ends with a line such as `vectors sine: 8192 clocks, 0 mismatches`. The run exits with code 1 when there is a mismatch, when the file is missing or holds no clock, and when a line is garbled. A line is garbled when it does not have exactly six fields, when `x` is outside 24 bits, when `DB` or `DC` is not exactly 16 or 8 characters of `0` and `1`, or when it is longer than 127 characters. A blank line is garbled anywhere, and a `#` line is garbled after the first clock.

`tests/test_rtl.py` builds the testbench in a pytest folder and runs it on the five vector files, on `tests/cases/vectors_worked.txt`, on garbled, missing and empty files, and on the two planted faults. The worked file holds seven clocks worked out from the specification alone (four of silence, then -2^23, 2^23 - 1 and 0), so it checks the RTL without the model.

| Vector file | Clocks | Mismatches | vvp time |
|---|---|---|---|
| `vectors_sine.txt` | 8,192 | 0 | 1.5 s |
| `vectors_silence.txt` | 4,096 | 0 | 0.7 s |
| `vectors_full_scale.txt` | 4,096 | 0 | 0.8 s |
| `vectors_overload.txt` | 4,096 | 0 | 1.1 s |
| `vectors_random.txt` | 4,096 | 0 | 1.4 s |
| `vectors_worked.txt` | 7 | 0 | |

The full-scale vectors drive both the level clamp and the error clamp in both directions, and the overload and random vectors reach the level clamp as well.

## Planted faults

`tests/faults/swapper_stuck_b.patch` ties the reset of swapper 0 in the last stage of scrambler B high, so its state bit never toggles. `tests/faults/swapper_stuck_c.patch` does the same in scrambler C. The test applies each patch to a copy of `rtl/` and expects mismatches on the sine and the random vectors. Run the same way on the silence, full-scale and overload files, both patched copies mismatch there too.

| Vector file | Mismatches, stuck in B | Mismatches, stuck in C |
|---|---|---|
| `vectors_sine.txt` | 1,709 (first at clock 1, in `DB`) | 2,877 (first at clock 2, in `DC`) |
| `vectors_silence.txt` | 2,016 | 1,664 |
| `vectors_full_scale.txt` | 32 | 1,664 |
| `vectors_overload.txt` | 838 | 1,385 |
| `vectors_random.txt` | 1,019 | 1,404 |

`A`, `B` and `C` never differ, because a swapper only moves ones between lines.

## Element-bit stream

`make stream` writes `build/stream/element_bits.txt` for the SNR bench. The testbench computes the -1 dBFS tone `x[n] = round(10^(-1/20) 2^23 sin(2 pi 43 n / 2^18))` itself and writes one line per clock, `db` as 16 characters from `db[15]` down and `dc` as 8 characters, separated by a space:

    vvp -n build/stream/tb_digital.vvp +stream=build/stream/element_bits.txt +clocks=266240 +tone

The file covers 4,096 settling clocks and the 2^18 clocks of the record (266,240 lines, 6,922,240 bytes). It took 25.2 and 25.8 s in our two runs on these sources. The stream equals the model's element bits for `model.tone(-1.0)` on every one of the 266,240 clocks.
