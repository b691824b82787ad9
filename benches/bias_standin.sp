* Bias stand-in of the cell benches, included by benches/cell_dc.sp and benches/cell_tran.sp.
* Four unit tiles with their drains at 0.6 V take their gate from vbnref, which each deck
* searches so that they sink 4 Iu, and VCAS is a source-like diode at 4.5 times the unit's
* current density. {iu} comes from the deck.
XR0S0 rn0 vbnref 0 0 sg13_lv_nmos w=10u l=10u ng=1 m=1
XR0S1 rs0 vbnref rn0 0 sg13_lv_nmos w=10u l=10u ng=1 m=1
XR0C rd vcas rs0 0 sg13_lv_nmos w=10u l=2u ng=1 m=1
XR1S0 rn1 vbnref 0 0 sg13_lv_nmos w=10u l=10u ng=1 m=1
XR1S1 rs1 vbnref rn1 0 sg13_lv_nmos w=10u l=10u ng=1 m=1
XR1C rd vcas rs1 0 sg13_lv_nmos w=10u l=2u ng=1 m=1
XR2S0 rn2 vbnref 0 0 sg13_lv_nmos w=10u l=10u ng=1 m=1
XR2S1 rs2 vbnref rn2 0 sg13_lv_nmos w=10u l=10u ng=1 m=1
XR2C rd vcas rs2 0 sg13_lv_nmos w=10u l=2u ng=1 m=1
XR3S0 rn3 vbnref 0 0 sg13_lv_nmos w=10u l=10u ng=1 m=1
XR3S1 rs3 vbnref rn3 0 sg13_lv_nmos w=10u l=10u ng=1 m=1
XR3C rd vcas rs3 0 sg13_lv_nmos w=10u l=2u ng=1 m=1
VREFD rd 0 0.6
XVC0 vcn vcas 0 0 sg13_lv_nmos w=2.2u l=10u ng=1 m=1
XVC1 vcas vcas vcn 0 sg13_lv_nmos w=2.2u l=10u ng=1 m=1
IVC 0 vcas {iu}
* Without decoupling, every output step kicks VCAS through the cascodes by
* about 1.5 mV, and it takes some 200 ns to recover. The bias tile must
* decouple VCAS as well.
CVCAS vcas 0 50p
