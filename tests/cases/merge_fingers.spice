* typed case: fingers of three transistors as Magic writes them, a resistor and capacitors
.subckt blk a b g vss vdd
X0 a g b vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=10p pd=20u as=30p ps=40u w=5u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=100p pd=200u as=300p ps=400u w=5u l=0.13u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=5u l=0.5u pre_layout=0
X4 vdd g a vdd sg13_lv_pmos ad=2p pd=3u
+ as=2p ps=3u w=4u l=4u pre_layout=0
X5 a g vdd vdd sg13_lv_pmos ad=4p pd=5u as=6p ps=7u w=8u l=4u ng=2 pre_layout=0
X6 a b rppd w=0.5u l=1.84u
C0 a vss 1.5f
C1 b g 0.25f
.ends
