* ------------------------------------------------------------------
* bias_ok.sp  core-alive detector with delayed release
* ------------------------------------------------------------------
.subckt bias_ok vdd vss pg g1 okb

* core-alive sense: a PMOS copy against an NMOS copy of half its current
* det rises once the core carries current at all, which can happen near
* vdd = 0.5 V in a ramp. The delay below holds okb low for a further
* 8 to 16 us, so the logic first sees a release with vdd in range.
xdp      det   pg    vdd   vdd    sg13_lv_pmos w=0.5u l=8u        $ about I_core / 32
xdn      det   g1    vss   vss    sg13_lv_nmos w=0.3u l=20u       $ about I_core / 64
xdl      det   vss   vss   vss    sg13_lv_nmos w=1u   l=0.13u     $ leaker, off-state leakage
xdi      detb  det   vdd   vss    sg13g2_inv_1

* delay: a small core copy charges the cap while det is high
xcp      ramp  pg    vdd   vdd    sg13_lv_pmos w=0.5u l=30u       $ about I_core / 120
xcc      ramp  vss                cap_cmim     w=22u  l=22u       $ 0.73 pF
xcr      ramp  detb  vss   vss    sg13_lv_nmos w=1u   l=0.13u     $ fast reset

* threshold at vdd - |Vtp|, with snap action
* The threshold rises where the core copy charges fastest (ff, hot), which
* narrows the delay's spread over corners. Once sense falls, xsf pulls the
* ramp to vdd, so xst is fully off and sense stays low without hesitation.
xst      sense ramp  vdd   vdd    sg13_lv_pmos w=0.5u l=1u        $ threshold
xsn      sense g1    vss   vss    sg13_lv_nmos w=0.3u l=20u       $ about I_core / 64
xsf      ramp  sense vdd   vdd    sg13_lv_pmos w=0.15u l=4u       $ weak, loses to xcr
xoi      okb   sense vdd   vss    sg13g2_inv_1

.ends bias_ok
