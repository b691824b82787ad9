Dual return-to-zero cells rtz_c and rtz_b: noise of subcell 1 on OUTA in band and at the odd clock harmonics

.param vswh=1.0 iu=1.5u

* supplies
VDD vdd 0 {vdd}
VSWH vswh 0 {vswh}

* bias stand-in, on nets of its own
VBNSET vbnref 0 0.65
.include $ROOT/benches/bias_standin.sp

* The cells take VBN and VCAS from ideal sources that are set to the
* stand-in's operating point, so that only the units' own devices add noise.
VBNC biasc 0 dc 0.3 ac 1
VBNB biasb 0 dc 0.3 ac 1
VCAS cascode 0 dc 0.5

* clock high and bit 1, so subcell 1 is on OUTA
VCLK clk 0 {vdd}
VD d 0 {vdd}
VOUTAC outac 0 0.6
VOUTAB outab 0 0.6
VOUTB outb 0 0.6
VDUMP dump 0 0.6

* .noise only takes a voltage as its output, so each OUTA current is copied
* into a noiseless 1 ohm resistor. The volts read as amperes.
FSENSEC 0 sensec VOUTAC 1
RSENSEC sensec 0 1 noisy=0
FSENSEB 0 senseb VOUTAB 1
RSENSEB senseb 0 1 noisy=0

* The latch of subcell 1 holds while CLK is high, and the extracted cells reach
* their operating point only through gmin stepping, which loses a .nodeset
* (the C latch came up at 0 at tt). QB1 is tied to 0 V instead. That sets the
* latch's own feedback and Q1, and the source carries only tens of nA.
VHOLDC xc.qb1 0 0
VHOLDB xb.qb1 0 0

XC d clk biasc cascode vswh outac outb dump vdd 0 rtz_c
XB d clk biasb cascode vswh outab outb dump vdd 0 rtz_b

.control
set num_threads=1

* KLU solves the extracted cells about three times as fast, but ngspice has no
* noise analysis with it. The first Newton pass failed on the extracted cells at
* every corner, so it is skipped.
option klu noopiter

* bias: VBN for 4 Iu in the reference tiles, and VCAS there
dc VBNSET 0.4 0.9 5m
meas dc vbn_coarse find v(vbnref) when i(vrefd)=-6u
let vbn_low = vbn_coarse - 5m
let vbn_high = vbn_coarse + 5m
dc VBNSET $&vbn_low $&vbn_high 0.2m
meas dc vbn_v find v(vbnref) when i(vrefd)=-6u
meas dc vcas_v find v(vcas) when i(vrefd)=-6u

* From the state that the search leaves, gmin stepping failed in the noise
* runs on the degenerated cells at tt, and source stepping took 80 s each. A
* reset starts them afresh, and the default solver comes back for .noise.
reset
option sparse
alter VBNC dc=$&vbn_v
alter VBNB dc=$&vbn_v
alter VCAS dc=$&vcas_v

* operating point of the cells
op
let c_current = -i(voutac)
let b_current = -i(voutab)
let c_latch = v(xc.q1)
let b_latch = v(xb.q1)
print c_current b_current c_latch b_latch

* Each noise sweep leaves its integrated plot current and the densities in the
* plot before it. The gain from VBN at the first point shows that the unit was
* on OUTA in the sweep's own operating point.
noise v(sensec) VBNC dec 5 47 30k
setplot previous
let c_gain = onoise_spectrum[0] / inoise_spectrum[0]
print c_gain
let i = 0
while i < length(frequency)
  let frequency_value = frequency[i]
  let noise_value = onoise_spectrum[i]
  echo c_band_frequency_$&i = $&frequency_value
  echo c_band_noise_$&i = $&noise_value
  let i = i + 1
end

* odd harmonics 1 to 9 of the clock
noise v(sensec) VBNC lin 5 6.144e6 55.296e6
setplot previous
let i = 0
while i < length(frequency)
  let k = 2 * i + 1
  let frequency_value = frequency[i]
  let noise_value = onoise_spectrum[i]
  echo c_harmonic_frequency_$&k = $&frequency_value
  echo c_harmonic_noise_$&k = $&noise_value
  let i = i + 1
end

noise v(senseb) VBNB dec 5 47 30k
setplot previous
let b_gain = onoise_spectrum[0] / inoise_spectrum[0]
print b_gain
let i = 0
while i < length(frequency)
  let frequency_value = frequency[i]
  let noise_value = onoise_spectrum[i]
  echo b_band_frequency_$&i = $&frequency_value
  echo b_band_noise_$&i = $&noise_value
  let i = i + 1
end

noise v(senseb) VBNB lin 5 6.144e6 55.296e6
setplot previous
let i = 0
while i < length(frequency)
  let k = 2 * i + 1
  let frequency_value = frequency[i]
  let noise_value = onoise_spectrum[i]
  echo b_harmonic_frequency_$&k = $&frequency_value
  echo b_harmonic_noise_$&k = $&noise_value
  let i = i + 1
end
.endc

.end
