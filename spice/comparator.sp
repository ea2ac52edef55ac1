.subckt comparator inp inn strobe decision vdd vdd_core vss

* strobe complement: tail switch and reset switches
xstbn strobe_b strobe vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xstbp strobe_b strobe vdd vdd sg13_hv_pmos w=2.5u l=0.5u ng=1 as=1.5p ad=1.5p ps=6.2u pd=6.2u ; l=0.5u for vdd across the oxide, w kept in ratio

* Tail, long and narrow. A small current keeps the input pair near weak inversion, so the
* tail node moves little at the strobe and kicks the 250 kohm sense pin little.
xtail tail strobe_b vdd vdd sg13_hv_pmos w=1u l=6u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u

* input pair, 30 um2 each for 1.2 mV sigma
xinp side_p inp tail vdd sg13_hv_pmos w=20u l=1.5u ng=1 as=12p ad=12p ps=41.2u pd=41.2u
xinn side_n inn tail vdd sg13_hv_pmos w=20u l=1.5u ng=1 as=12p ad=12p ps=41.2u pd=41.2u

* regenerative pair, 2 um2 each: its mismatch is divided by the input pair gain
xlatp_p out_p out_n side_p vdd sg13_hv_pmos w=2u l=1u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
xlatp_n out_n out_p side_n vdd sg13_hv_pmos w=2u l=1u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
xlatn_p out_p out_n vss vss sg13_hv_nmos w=2u l=1u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
xlatn_n out_n out_p vss vss sg13_hv_nmos w=2u l=1u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u

* reset to ground while strobe is low, l=0.6u as the gates hold vdd
xrst1 side_p strobe_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xrst2 side_n strobe_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xrst3 out_p strobe_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xrst4 out_n strobe_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u

* inverters give both regenerative nodes the same load whatever the held state
xbufpn out_p_b out_p vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xbufpp out_p_b out_p vdd vdd sg13_hv_pmos w=1.25u l=0.5u ng=1 as=0.75p ad=0.75p ps=3.7u pd=3.7u
xbufnn out_n_b out_n vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xbufnp out_n_b out_n vdd vdd sg13_hv_pmos w=1.25u l=0.5u ng=1 as=0.75p ad=0.75p ps=3.7u pd=3.7u

* nand latch holds the decision while both inverters sit high in reset
xsetp1 held out_n_b vdd vdd sg13_hv_pmos w=1.25u l=0.5u ng=1 as=0.75p ad=0.75p ps=3.7u pd=3.7u
xsetp2 held held_b vdd vdd sg13_hv_pmos w=1.25u l=0.5u ng=1 as=0.75p ad=0.75p ps=3.7u pd=3.7u
xsetn1 held out_n_b set_mid vss sg13_hv_nmos w=2u l=0.6u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
xsetn2 set_mid held_b vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
xclrp1 held_b out_p_b vdd vdd sg13_hv_pmos w=1.25u l=0.5u ng=1 as=0.75p ad=0.75p ps=3.7u pd=3.7u
xclrp2 held_b held vdd vdd sg13_hv_pmos w=1.25u l=0.5u ng=1 as=0.75p ad=0.75p ps=3.7u pd=3.7u
xclrn1 held_b out_p_b clr_mid vss sg13_hv_nmos w=2u l=0.6u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
xclrn2 clr_mid held vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u

* Shift down to vdd_core. The hv pmos has its source at vdd_core, so a vdd-level gate
* turns it off with no static current.
xdownn decision_b held vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xdownp decision_b held vdd_core vdd_core sg13_hv_pmos w=5u l=0.5u ng=1 as=3p ad=3p ps=11.2u pd=11.2u
xoutn decision decision_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u
xoutp decision decision_b vdd_core vdd_core sg13_lv_pmos w=1u l=0.13u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u

.ends
