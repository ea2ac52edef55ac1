.subckt level_shift in out vdd vdd_core vss

* input complement at vdd_core
xinvn in_b in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u
xinvp in_b in vdd_core vdd_core sg13_lv_pmos w=1u l=0.13u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u

* hv input pair, wide: 1.08 V gate drive at ss and -20 C must beat a pmos with 3.6 V gate drive
xpulla node_a in vss vss sg13_hv_nmos w=8u l=0.6u ng=1 as=4.8p ad=4.8p ps=17.2u pd=17.2u
xpullb node_b in_b vss vss sg13_hv_nmos w=8u l=0.6u ng=1 as=4.8p ad=4.8p ps=17.2u pd=17.2u

* cross-coupled pmos, narrow and long so the nmos wins
xholda node_a node_b vdd vdd sg13_hv_pmos w=0.5u l=1.5u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u
xholdb node_b node_a vdd vdd sg13_hv_pmos w=0.5u l=1.5u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u

* output inverter at vdd
xoutn out node_a vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xoutp out node_a vdd vdd sg13_hv_pmos w=2.5u l=0.5u ng=1 as=1.5p ad=1.5p ps=6.2u pd=6.2u ; l=0.5u for vdd across the oxide

.ends
