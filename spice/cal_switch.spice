* cal_switch
.subckt cal_switch vdd vss inp inn cal in_p in_n

* cal complement, kit inv_1 sizes
xinvn cal_b cal vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u
xinvp cal_b cal vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u

* positive side, triode at vgs 0.8 V, about 1 kOhm each
xpass_p in_p cal_b inp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtie_p in_p cal inn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Both negative-side switches join inn to in_n. They copy the positive side so
* that both outputs see the same resistance, junctions and charge injection.
xpass_n in_n cal_b inn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtie_n in_n cal inn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends cal_switch
