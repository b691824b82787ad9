* Bias stand-in of the cell benches, included by benches/cell_dc.sp and benches/cell_tran.sp.
* Four unit tiles with their drains at 0.6 V take their gate from vbnref, which each deck
* searches so that they sink 4 Iu, and VCAS comes from the bias tile's replica: two long diodes
* in series on a copy of the unit resistor, fed with Iu. {iu} comes from the deck.
XR0R rg0 0 0 rppd w=1u l=4.79u b=29 m=1
XR0S0 rs0 vbnref rg0 0 sg13_hv_nmos w=80u l=4u ng=8 m=1
XR0C rd vcas rs0 0 sg13_lv_nmos w=10u l=4u ng=1 m=1
XR1R rg1 0 0 rppd w=1u l=4.79u b=29 m=1
XR1S0 rs1 vbnref rg1 0 sg13_hv_nmos w=80u l=4u ng=8 m=1
XR1C rd vcas rs1 0 sg13_lv_nmos w=10u l=4u ng=1 m=1
XR2R rg2 0 0 rppd w=1u l=4.79u b=29 m=1
XR2S0 rs2 vbnref rg2 0 sg13_hv_nmos w=80u l=4u ng=8 m=1
XR2C rd vcas rs2 0 sg13_lv_nmos w=10u l=4u ng=1 m=1
XR3R rg3 0 0 rppd w=1u l=4.79u b=29 m=1
XR3S0 rs3 vbnref rg3 0 sg13_hv_nmos w=80u l=4u ng=8 m=1
XR3C rd vcas rs3 0 sg13_lv_nmos w=10u l=4u ng=1 m=1
VREFD rd 0 0.6
XVCD0 vcas vcas vcm 0 sg13_lv_nmos w=4u l=10u ng=1 m=1
XVCD1 vcm vcas vcg 0 sg13_lv_nmos w=4u l=10u ng=1 m=1
XVCR vcg 0 0 rppd w=1u l=4.79u b=29 m=1
IVC 0 vcas {iu}
* Without decoupling, every output step kicks VCAS through the cascodes by
* about 1.5 mV, and it takes some 200 ns to recover. The bias tile must
* decouple VCAS as well.
CVCAS vcas 0 50p
