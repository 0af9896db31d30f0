* ringsampler write-gate drivers, kept as transistors (drawn from PCells)

* on while the window is open (a low) and slot i-3 has closed (xin low). Its
* fall through the 2u NMOS is the sampling instant; its rise, through the
* PMOS pair with xin next to the output, follows the close of slot i-3 by this gate and the one before.
.subckt dl_wrdrv a xin y vdd vss
XMNA y a vss vss sg13_lv_nmos w=2u l=0.13u
XMNX y xin vss vss sg13_lv_nmos w=1u l=0.13u
XMPA p1 a vdd vdd sg13_lv_pmos w=4u l=0.13u
XMPX y xin p1 vdd sg13_lv_pmos w=4u l=0.13u
.ends dl_wrdrv

* dummy driver of one class: on while any of its four slots has its dummy
* window open (a low) behind the close of its slot i-3 (x low). Four NMOS
* levels at 4u close the dummy half as hard as the cell driver's 2u. A slot
* whose window is set but still waits on x closes the previous slot of the
* class through its x device, so both NMOS of a level are equal. The output
* carries four PMOS drains, so the PMOS away from it are wide.
.subckt dl_dmydrv a0 x0 a1 x1 a2 x2 a3 x3 y vdd vss
XMNA0 y a0 n1 vss sg13_lv_nmos w=4u l=0.13u
XMNX0 y x0 n1 vss sg13_lv_nmos w=4u l=0.13u
XMNA1 n1 a1 n2 vss sg13_lv_nmos w=4u l=0.13u
XMNX1 n1 x1 n2 vss sg13_lv_nmos w=4u l=0.13u
XMNA2 n2 a2 n3 vss sg13_lv_nmos w=4u l=0.13u
XMNX2 n2 x2 n3 vss sg13_lv_nmos w=4u l=0.13u
XMNA3 n3 a3 vss vss sg13_lv_nmos w=4u l=0.13u
XMNX3 n3 x3 vss vss sg13_lv_nmos w=4u l=0.13u
XMPA0 p0 a0 vdd vdd sg13_lv_pmos w=10u l=0.13u
XMPX0 y x0 p0 vdd sg13_lv_pmos w=6u l=0.13u
XMPA1 p1 a1 vdd vdd sg13_lv_pmos w=10u l=0.13u
XMPX1 y x1 p1 vdd sg13_lv_pmos w=6u l=0.13u
XMPA2 p2 a2 vdd vdd sg13_lv_pmos w=10u l=0.13u
XMPX2 y x2 p2 vdd sg13_lv_pmos w=6u l=0.13u
XMPA3 p3 a3 vdd vdd sg13_lv_pmos w=10u l=0.13u
XMPX3 y x3 p3 vdd sg13_lv_pmos w=6u l=0.13u
.ends dl_dmydrv
