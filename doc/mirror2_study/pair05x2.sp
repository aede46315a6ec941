* Study circuit: mirror 2 with a regulated cascode, the pair two 0.5/10 um units in series a side, the load eight units in series a side
.subckt m2reg VSS IN OUT TAIL
* M3 diode and M4 outputs 3/10
Xm3a IN IN VSS VSS sg13_lv_nmos w=3u l=10u ng=1
Xm4b1 d4 IN VSS VSS sg13_lv_nmos w=3u l=10u ng=1
Xm4b2 d4 IN VSS VSS sg13_lv_nmos w=3u l=10u ng=1
Xm4b3 d4 IN VSS VSS sg13_lv_nmos w=3u l=10u ng=1
Xm4b4 d4 IN VSS VSS sg13_lv_nmos w=3u l=10u ng=1
* cascodes: four units, each four 1/10 in series
.subckt casc D G S B
Xa D G x1 B sg13_lv_nmos w=1u l=10u ng=1
Xb x1 G x2 B sg13_lv_nmos w=1u l=10u ng=1
Xc x2 G x3 B sg13_lv_nmos w=1u l=10u ng=1
Xd x3 G S B sg13_lv_nmos w=1u l=10u ng=1
.ends
Xc1 OUT vcas d4 VSS casc
Xc2 OUT vcas d4 VSS casc
Xc3 OUT vcas d4 VSS casc
Xc4 OUT vcas d4 VSS casc
* amplifier: PMOS pair of two 0.5/10 in series a side, gate d4 -> drain vcas side; gate IN -> diode side y
Xpa vcas d4 pa TAIL sg13_lv_pmos w=0.5u l=10u ng=1
Xpa2 pa d4 TAIL TAIL sg13_lv_pmos w=0.5u l=10u ng=1
Xpb y IN pb TAIL sg13_lv_pmos w=0.5u l=10u ng=1
Xpb2 pb IN TAIL TAIL sg13_lv_pmos w=0.5u l=10u ng=1
* NMOS load: stacks of eight 0.5/10, diode on y
.subckt lstack D G S B
Xa D G x1 B sg13_lv_nmos w=0.5u l=10u ng=1
Xb x1 G x2 B sg13_lv_nmos w=0.5u l=10u ng=1
Xc x2 G x3 B sg13_lv_nmos w=0.5u l=10u ng=1
Xd x3 G x4 B sg13_lv_nmos w=0.5u l=10u ng=1
Xe x4 G x5 B sg13_lv_nmos w=0.5u l=10u ng=1
Xf x5 G x6 B sg13_lv_nmos w=0.5u l=10u ng=1
Xg x6 G x7 B sg13_lv_nmos w=0.5u l=10u ng=1
Xh x7 G S B sg13_lv_nmos w=0.5u l=10u ng=1
.ends
Xly y y VSS VSS lstack
Xlv vcas y VSS VSS lstack
.ends
.subckt amp VDD VSS IN OUT
Xx1 VDD IN n1 dap_mirror_p1
* tail: four mirror-1 units with gates on mirror 1's gate node
Xt1 tail IN VDD VDD sg13_lv_pmos w=1u l=10u ng=1
Xt2 tail IN VDD VDD sg13_lv_pmos w=1u l=10u ng=1
Xt3 tail IN VDD VDD sg13_lv_pmos w=1u l=10u ng=1
Xt4 tail IN VDD VDD sg13_lv_pmos w=1u l=10u ng=1
Xx2 VSS n1 n2 tail m2reg
Xx3 VDD n2 OUT dap_mirror_p3
.ends
