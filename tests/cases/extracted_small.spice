* two fingers of one device, a lone device, a small and a large coupling
.subckt pair a b y vdd vss
X0 y a vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 vss a y vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X2 y b vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X3 y vss cap_cmim w=8.5u l=8.5u
C0 a y 0.4f
C1 b y 2.5f
C2 a vss 1.2f
C3 y vss 0.3f
.ends pair
