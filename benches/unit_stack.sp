Degenerated unit current source with its VCAS replica: headroom, compliance, noise and mismatch
* Run by benches/unit_stack.py, which rewrites the .lib lines and the first .param line per run.
* samples=200 switches to the mismatch bench: 200 units (the count is fixed by the rows below) at
* VBN and VCAS held at vbn_hold and vcas_hold.

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.param vdd=1.08 samples=0 vbn_hold=0.22 vcas_hold=0.49
.option seed=11
.temp 27

* unit sizes
.param iu=1.5u
.param res_w=1u res_l=29u res_b=5
.param source_w=80u source_l=4u source_fingers=8
.param cascode_w=10u cascode_l=4u
.param diode_w=2.15u diode_l=10u
.param vswh_nominal=1.0 vswh_low=0.9

.csparam samples=samples
.csparam vswh_nominal=vswh_nominal
.csparam vswh_low=vswh_low
.csparam source_fingers=source_fingers
.csparam source_w=source_w
.csparam source_l=source_l
.csparam res_w=res_w
.csparam res_l=res_l
.csparam res_b=res_b

* Magic extracts the source PCell as one device per finger, so every finger is its own instance
.subckt unit_stack drain vbn vcas vss
XRES deg vss vss rppd w={res_w} l={res_l} b={res_b}
XS0 src vbn deg vss sg13_lv_nmos w={source_w/source_fingers} l={source_l} ng=1
XS1 src vbn deg vss sg13_lv_nmos w={source_w/source_fingers} l={source_l} ng=1
XS2 src vbn deg vss sg13_lv_nmos w={source_w/source_fingers} l={source_l} ng=1
XS3 src vbn deg vss sg13_lv_nmos w={source_w/source_fingers} l={source_l} ng=1
XS4 src vbn deg vss sg13_lv_nmos w={source_w/source_fingers} l={source_l} ng=1
XS5 src vbn deg vss sg13_lv_nmos w={source_w/source_fingers} l={source_l} ng=1
XS6 src vbn deg vss sg13_lv_nmos w={source_w/source_fingers} l={source_l} ng=1
XS7 src vbn deg vss sg13_lv_nmos w={source_w/source_fingers} l={source_l} ng=1
XCAS drain vcas src vss sg13_lv_nmos w={cascode_w} l={cascode_l} ng=1
.ends unit_stack

.if (samples > 0)

* mismatch samples, each unit with its own ammeter and its drain near the tail voltage
.subckt sample vbn vcas
VAMP drain held 0
VHELD held 0 0.47
XU drain vbn vcas 0 unit_stack
.ends sample

.subckt sample_row vbn vcas
X0 vbn vcas sample
X1 vbn vcas sample
X2 vbn vcas sample
X3 vbn vcas sample
X4 vbn vcas sample
X5 vbn vcas sample
X6 vbn vcas sample
X7 vbn vcas sample
X8 vbn vcas sample
X9 vbn vcas sample
.ends sample_row

VBNH vbnh 0 {vbn_hold}
VCASH vcash 0 {vcas_hold}
XR0 vbnh vcash sample_row
XR1 vbnh vcash sample_row
XR2 vbnh vcash sample_row
XR3 vbnh vcash sample_row
XR4 vbnh vcash sample_row
XR5 vbnh vcash sample_row
XR6 vbnh vcash sample_row
XR7 vbnh vcash sample_row
XR8 vbnh vcash sample_row
XR9 vbnh vcash sample_row
XR10 vbnh vcash sample_row
XR11 vbnh vcash sample_row
XR12 vbnh vcash sample_row
XR13 vbnh vcash sample_row
XR14 vbnh vcash sample_row
XR15 vbnh vcash sample_row
XR16 vbnh vcash sample_row
XR17 vbnh vcash sample_row
XR18 vbnh vcash sample_row
XR19 vbnh vcash sample_row

.else

VDD vdd 0 {vdd}
VSWH vswh 0 {vswh_nominal}

* VBN: one reference stack sinks Iu. Its drain is tied to VBN through a 0.35 V level shift,
* which makes it diode-connected with the drain near 0.6 V. A high-gain loop that held the
* drain at exactly 0.6 V found false operating points at some corners.
IREF vdd refdrain {iu}
.nodeset v(vbn)=0.25 v(vcas)=0.5
VLEVEL refdrain vbn 0.35
XREF refdrain vbn vcas 0 unit_stack

* VCAS replica, fed from the bias tile's PMOS mirror
IVCAS vdd vcas {iu}
XVRES vcasdeg 0 0 rppd w={res_w} l={res_l} b={res_b}
XVDIODE vcas vcas vcasdeg 0 sg13_lv_nmos w={diode_w} l={diode_l} ng=1

* rtz_c subcell
XC tailc vbn vcas 0 unit_stack
XCSW outc vswh tailc 0 sg13_lv_nmos w=1u l=0.13u ng=1
VOUTC outc 0 0.5

* rtz_b subcell, four units on one tail
XB0 tailb vbn vcas 0 unit_stack
XB1 tailb vbn vcas 0 unit_stack
XB2 tailb vbn vcas 0 unit_stack
XB3 tailb vbn vcas 0 unit_stack
XBSW outb vswh tailb 0 sg13_lv_nmos w=4u l=0.13u ng=1
VOUTB outb 0 0.5

* noise unit, gates held by ideal sources
VBNH vbnh 0 dc 0 ac 1
VCASH vcash 0 0
XN tailn vbnh vcash 0 unit_stack
XNSW outn vswh tailn 0 sg13_lv_nmos w=1u l=0.13u ng=1
VOUTN outn 0 0.6

* .noise takes only a voltage as its output, so the drain current is copied into a noiseless 1 ohm
FSENSE 0 sense VOUTN 1
RSENSE sense 0 1 noisy=0

.endif

.control
set num_threads=1
set numdgt=10
option reltol=1e-6 abstol=1e-14

if samples > 0

  * KLU gives the same 200 currents as Sparse 1.3 to 1e-10 in a fifth of the time. At abstol=1e-14
  * the 2000 devices miss Newton's current check at some corners, and the transient fallback then
  * leaves every unit some 9% off, so these samples are solved at the default abstol.
  option klu abstol=1e-12
  op
  let row = 0
  while row < 20
    let column = 0
    while column < 10
      set r = "$&row"
      set c = "$&column"
      let mc_current_{$r}_{$c} = -v.xr{$r}.x{$c}.vamp#branch
      print mc_current_{$r}_{$c}
      let column = column + 1
    end
    let row = row + 1
  end

else

  print source_fingers source_w source_l res_w res_l res_b

  * headroom at OUTA = 0.5 V
  op
  set bias_plot = $curplot
  let vbn = v(vbn)
  let vcas = v(vcas)
  let reference_drain = v(refdrain)
  let c_deg = v(xc.deg)
  let c_src = v(xc.src)
  let c_tail = v(tailc)
  let b_tail = v(tailb)
  let source_vdsat = @n.xc.xs0.nsg13_lv_nmos[vdss]
  let cascode_vdsat = @n.xc.xcas.nsg13_lv_nmos[vdss]
  let source_gm = source_fingers * @n.xc.xs0.nsg13_lv_nmos[gm]
  let source_gmb = source_fingers * @n.xc.xs0.nsg13_lv_nmos[gmb]
  let c_source_margin = v(xc.src) - v(xc.deg) - @n.xc.xs0.nsg13_lv_nmos[vdss]
  let c_cascode_margin = v(tailc) - v(xc.src) - @n.xc.xcas.nsg13_lv_nmos[vdss]
  let b_source_margin = v(xb0.src) - v(xb0.deg) - @n.xb0.xs0.nsg13_lv_nmos[vdss]
  let b_cascode_margin = v(tailb) - v(xb0.src) - @n.xb0.xcas.nsg13_lv_nmos[vdss]
  let c_current_05 = -i(voutc)
  let b_current_05 = -i(voutb)
  print vbn vcas reference_drain c_deg c_src c_tail b_tail
  print source_vdsat cascode_vdsat source_gm source_gmb
  print c_source_margin c_cascode_margin b_source_margin b_cascode_margin c_current_05 b_current_05

  * compliance
  alter VOUTC dc=0.6
  alter VOUTB dc=0.6
  op
  let c_current_06 = -i(voutc)
  let b_current_06 = -i(voutb)
  print c_current_06 b_current_06
  alter VOUTC dc=0.7
  alter VOUTB dc=0.7
  op
  let c_current_07 = -i(voutc)
  let b_current_07 = -i(voutb)
  print c_current_07 b_current_07

  * the same with VSWH at its low value
  alter VSWH dc=vswh_low
  alter VOUTC dc=0.5
  alter VOUTB dc=0.5
  op
  let c_source_margin_low = v(xc.src) - v(xc.deg) - @n.xc.xs0.nsg13_lv_nmos[vdss]
  let c_cascode_margin_low = v(tailc) - v(xc.src) - @n.xc.xcas.nsg13_lv_nmos[vdss]
  let b_source_margin_low = v(xb0.src) - v(xb0.deg) - @n.xb0.xs0.nsg13_lv_nmos[vdss]
  let b_cascode_margin_low = v(tailb) - v(xb0.src) - @n.xb0.xcas.nsg13_lv_nmos[vdss]
  let c_current_05_low = -i(voutc)
  let b_current_05_low = -i(voutb)
  print c_source_margin_low c_cascode_margin_low b_source_margin_low b_cascode_margin_low
  print c_current_05_low b_current_05_low
  alter VOUTC dc=0.6
  alter VOUTB dc=0.6
  op
  let c_current_06_low = -i(voutc)
  let b_current_06_low = -i(voutb)
  print c_current_06_low b_current_06_low
  alter VOUTC dc=0.7
  alter VOUTB dc=0.7
  op
  let c_current_07_low = -i(voutc)
  let b_current_07_low = -i(voutb)
  print c_current_07_low b_current_07_low

  * unit output noise with VBN and VCAS held where the bias put them
  alter VSWH dc=vswh_nominal
  let held = {$bias_plot}.v(vbn)
  alter VBNH dc=held
  let held = {$bias_plot}.v(vcas)
  alter VCASH dc=held
  op
  let noise_current = -i(voutn)
  print noise_current
  noise v(sense) VBNH dec 20 47 20k
  let noise_band = onoise_total^2
  print noise_band
  noise v(sense) VBNH lin 2 1k 10k
  setplot previous
  let density = onoise_spectrum^2
  let noise_1k = density[0]
  let noise_10k = density[1]
  print noise_1k noise_10k
  noise v(sense) VBNH lin 9 6.144meg 55.296meg
  setplot previous
  let density = onoise_spectrum^2
  let harmonic = 0
  while harmonic < 9
    let order = harmonic + 1
    set k = "$&order"
    let noise_k{$k} = density[harmonic]
    let frequency_k{$k} = frequency[harmonic]
    print noise_k{$k} frequency_k{$k}
    let harmonic = harmonic + 1
  end

end
.endc

.end
