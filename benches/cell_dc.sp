Dual return-to-zero cells rtz_c and rtz_b, quasi-static: subcell currents, stack headroom and compliance
* A slow transient stands in for a DC walk. The operating point holds both
* latches at 1 through .ic, subcell 1 is measured while CLK is high, and
* subcell 2 after CLK falls, each from a latch that is holding. Every level is
* held for 190 ns before it is read, so the readings are static values, and
* the tight tolerances make them as exact as a DC solution. A DC sweep that
* walks CLK was tried first: the cross-coupled phase generator folds at each
* clock edge, and ngspice then restarts from a fresh operating point with
* arbitrary latch states.
*
* time (ns)   CLK   OUTA   read at
* 0-200       high  0.6
* 200-400     high  0.5    390  subcell 1 headroom
* 400-600     high  0.6    590  subcell 1 current
* 600-800     high  0.7    790  subcell 1 compliance
* 800-1000    low   0.6         CLK falls at 850
* 1000-1200   low   0.5    1190 subcell 2 headroom
* 1200-1400   low   0.6    1390 subcell 2 current
* 1400-1600   low   0.7    1590 subcell 2 compliance
* 1600-1800   low   0.6    1790 subcell 2 with VBN 1 mV higher, for gm/Id

.param vswh=1.0 iu=1.5u

* supplies and bias stand-in
VDD vdd 0 {vdd}
VSWH vswh 0 {vswh}
VBNSET vbnref 0 0.65
VGM vbn vbnref pwl(0 0 1600n 0 1610n 1m)
.include $ROOT/benches/bias_standin.sp

* clock, bit and outputs
VCLK clk 0 pwl(0 {vdd} 850n {vdd} 851n 0)
VD d 0 {vdd}
VOUT out 0 pwl(0 0.6 200n 0.6 210n 0.5 400n 0.5 410n 0.6 600n 0.6 610n 0.7 800n 0.7 810n 0.6
+ 1000n 0.6 1010n 0.5 1200n 0.5 1210n 0.6 1400n 0.6 1410n 0.7 1600n 0.7 1610n 0.6)
VOUTAC outac out 0
VOUTAB outab out 0
VOUTB outb 0 0.6
VDUMP dump 0 0.6
.ic v(xc.q1)={vdd} v(xc.qb1)=0 v(xc.q2)={vdd} v(xc.qb2)=0
.ic v(xb.q1)={vdd} v(xb.qb1)=0 v(xb.q2)={vdd} v(xb.qb2)=0


XC d clk vbn vcas vswh outac outb dump vdd 0 rtz_c
XB d clk vbn vcas vswh outab outb dump vdd 0 rtz_b

* Replicas of the first tile's devices. B sources copy the cell's node
* voltages onto them, so the model's saturation voltage (vdss) can be read by
* name. They draw their current from the copies, not from the cell.
BCRS1D crs1d 0 V = v(xc.xt10.src)
BCRS1S crs1s 0 V = v(xc.xt10.deg)
BCRC1D crc1d 0 V = v(xc.tail1)
BCRW1G crw1g 0 V = v(xc.sa1)
XCRS1 crs1d vbn crs1s 0 sg13_hv_nmos w=80u l=4u ng=8 m=1
XCRC1 crc1d vcas crs1d 0 sg13_lv_nmos w=10u l=4u ng=1 m=1
XCRW1 out crw1g crc1d 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
BCRS2D crs2d 0 V = v(xc.xt20.src)
BCRS2S crs2s 0 V = v(xc.xt20.deg)
BCRC2D crc2d 0 V = v(xc.tail2)
BCRW2G crw2g 0 V = v(xc.sa2)
XCRS2 crs2d vbn crs2s 0 sg13_hv_nmos w=80u l=4u ng=8 m=1
XCRC2 crc2d vcas crs2d 0 sg13_lv_nmos w=10u l=4u ng=1 m=1
XCRW2 out crw2g crc2d 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
BBRS1D brs1d 0 V = v(xb.xt10.src)
BBRS1S brs1s 0 V = v(xb.xt10.deg)
BBRC1D brc1d 0 V = v(xb.tail1)
BBRW1G brw1g 0 V = v(xb.sa1)
XBRS1 brs1d vbn brs1s 0 sg13_hv_nmos w=80u l=4u ng=8 m=1
XBRC1 brc1d vcas brs1d 0 sg13_lv_nmos w=10u l=4u ng=1 m=1
XBRW1 out brw1g brc1d 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
BBRS2D brs2d 0 V = v(xb.xt20.src)
BBRS2S brs2s 0 V = v(xb.xt20.deg)
BBRC2D brc2d 0 V = v(xb.tail2)
BBRW2G brw2g 0 V = v(xb.sa2)
XBRS2 brs2d vbn brs2s 0 sg13_hv_nmos w=80u l=4u ng=8 m=1
XBRC2 brc2d vcas brs2d 0 sg13_lv_nmos w=10u l=4u ng=1 m=1
XBRW2 out brw2g brc2d 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1

.control
set num_threads=1

* bias: VBN for 4 Iu in the reference tiles
dc VBNSET 0.4 0.9 1m
meas dc vbn_found find v(vbnref) when i(vrefd)=-6u
alter VBNSET dc=$&vbn_found

* The readings must be as exact as a DC solution: 0.01% of compliance is 0.15 nA
* in rtz_c. Trapezoidal integration left a ringing of that size in the held
* currents, so Gear is used, and each current is read twice, 100 ns apart, so
* that the post script can refuse a reading that has not settled.
option reltol=1e-5 abstol=1e-14 vntol=1e-8 method=gear

save all @n.xcrs1.nsg13_hv_nmos[vdss] @n.xcrc1.nsg13_lv_nmos[vdss] @n.xcrw1.nsg13_lv_nmos[vdss]
+ @n.xcrs2.nsg13_hv_nmos[vdss] @n.xcrc2.nsg13_lv_nmos[vdss] @n.xcrw2.nsg13_lv_nmos[vdss]
+ @n.xbrs1.nsg13_hv_nmos[vdss] @n.xbrc1.nsg13_lv_nmos[vdss] @n.xbrw1.nsg13_lv_nmos[vdss]
+ @n.xbrs2.nsg13_hv_nmos[vdss] @n.xbrc2.nsg13_lv_nmos[vdss] @n.xbrw2.nsg13_lv_nmos[vdss]
tran 1n 1800n 0 10n

let c_i = -i(voutac)
let b_i = -i(voutab)
let c_source1 = v(crs1d) - v(crs1s) - @n.xcrs1.nsg13_hv_nmos[vdss]
let c_cascode1 = v(crc1d) - v(crs1d) - @n.xcrc1.nsg13_lv_nmos[vdss]
let c_switch1 = v(out) - v(crc1d) - @n.xcrw1.nsg13_lv_nmos[vdss]
let c_source2 = v(crs2d) - v(crs2s) - @n.xcrs2.nsg13_hv_nmos[vdss]
let c_cascode2 = v(crc2d) - v(crs2d) - @n.xcrc2.nsg13_lv_nmos[vdss]
let c_switch2 = v(out) - v(crc2d) - @n.xcrw2.nsg13_lv_nmos[vdss]
let b_source1 = v(brs1d) - v(brs1s) - @n.xbrs1.nsg13_hv_nmos[vdss]
let b_cascode1 = v(brc1d) - v(brs1d) - @n.xbrc1.nsg13_lv_nmos[vdss]
let b_switch1 = v(out) - v(brc1d) - @n.xbrw1.nsg13_lv_nmos[vdss]
let b_source2 = v(brs2d) - v(brs2s) - @n.xbrs2.nsg13_hv_nmos[vdss]
let b_cascode2 = v(brc2d) - v(brs2d) - @n.xbrc2.nsg13_lv_nmos[vdss]
let b_switch2 = v(out) - v(brc2d) - @n.xbrw2.nsg13_lv_nmos[vdss]

* readings, 10 ns before each level ends
meas tran c_i1_05 find c_i at=390n
meas tran c_i1_05_early find c_i at=290n
meas tran c_q1_05 find v(xc.q1) at=390n
meas tran b_i1_05 find b_i at=390n
meas tran b_i1_05_early find b_i at=290n
meas tran b_q1_05 find v(xb.q1) at=390n
meas tran c_i1_06 find c_i at=590n
meas tran c_i1_06_early find c_i at=490n
meas tran c_q1_06 find v(xc.q1) at=590n
meas tran b_i1_06 find b_i at=590n
meas tran b_i1_06_early find b_i at=490n
meas tran b_q1_06 find v(xb.q1) at=590n
meas tran c_i1_07 find c_i at=790n
meas tran c_i1_07_early find c_i at=690n
meas tran c_q1_07 find v(xc.q1) at=790n
meas tran b_i1_07 find b_i at=790n
meas tran b_i1_07_early find b_i at=690n
meas tran b_q1_07 find v(xb.q1) at=790n
meas tran c_source1_05 find c_source1 at=390n
meas tran c_cascode1_05 find c_cascode1 at=390n
meas tran c_switch1_05 find c_switch1 at=390n
meas tran b_source1_05 find b_source1 at=390n
meas tran b_cascode1_05 find b_cascode1 at=390n
meas tran b_switch1_05 find b_switch1 at=390n
meas tran c_i2_05 find c_i at=1190n
meas tran c_i2_05_early find c_i at=1090n
meas tran c_q2_05 find v(xc.q2) at=1190n
meas tran b_i2_05 find b_i at=1190n
meas tran b_i2_05_early find b_i at=1090n
meas tran b_q2_05 find v(xb.q2) at=1190n
meas tran c_i2_06 find c_i at=1390n
meas tran c_i2_06_early find c_i at=1290n
meas tran c_q2_06 find v(xc.q2) at=1390n
meas tran b_i2_06 find b_i at=1390n
meas tran b_i2_06_early find b_i at=1290n
meas tran b_q2_06 find v(xb.q2) at=1390n
meas tran c_i2_07 find c_i at=1590n
meas tran c_i2_07_early find c_i at=1490n
meas tran c_q2_07 find v(xc.q2) at=1590n
meas tran b_i2_07 find b_i at=1590n
meas tran b_i2_07_early find b_i at=1490n
meas tran b_q2_07 find v(xb.q2) at=1590n
meas tran c_i2_gm find c_i at=1790n
meas tran c_i2_gm_early find c_i at=1690n
meas tran c_q2_gm find v(xc.q2) at=1790n
meas tran b_i2_gm find b_i at=1790n
meas tran b_i2_gm_early find b_i at=1690n
meas tran b_q2_gm find v(xb.q2) at=1790n
meas tran c_source2_05 find c_source2 at=1190n
meas tran c_cascode2_05 find c_cascode2 at=1190n
meas tran c_switch2_05 find c_switch2 at=1190n
meas tran b_source2_05 find b_source2 at=1190n
meas tran b_cascode2_05 find b_cascode2 at=1190n
meas tran b_switch2_05 find b_switch2 at=1190n
.endc

.end
