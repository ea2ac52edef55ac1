.subckt sink col vbias sel trim_mode test_sense ihalf vdd vss source

* The sink's source has its own pin, so the sink current can be told from the one-shot's, whose
* delay capacitor charges from vdd into vss after every row.
xsink col gate source vss sg13_hv_nmos w=20u l=8u ng=4 as=9p ad=6p ps=33.6u pd=22.4u ; 160 um2, saturated above about 0.15 V at 2 uA, l for output resistance

* one-shot from sel falling
* The pulse lasts until the rc node crosses the nor threshold, 0.22 to 0.34 us over the corners.
xinvsel_p selb sel vdd vdd sg13_hv_pmos w=2u l=0.6u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
xinvsel_n selb sel vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xdelay_r selb delay vss rppd w=0.5u l=47u b=15 ; 396 kohm, rppd for its low temperature coefficient
xdelay_c delay vss cap_cmim w=25.82u l=25.82u ; 1 pF
xnor_p1 nor_mid sel vdd vdd sg13_hv_pmos w=4u l=0.6u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
xnor_p2 pulse delay nor_mid vdd sg13_hv_pmos w=4u l=0.6u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
xnor_n1 pulse sel vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xnor_n2 pulse delay vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xinvp_p pulseb pulse vdd vdd sg13_hv_pmos w=2u l=0.6u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
xinvp_n pulseb pulse vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u

* gate switch
xgate_up gate pulseb vdd vdd sg13_hv_pmos w=2u l=0.6u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u ; gate to vdd in a few ns
xgate_bias vbias pulseb gate vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u ; l for vdd on the gate between pulses

* trim enable
xinvtrim_p trimb trim_mode vdd vdd sg13_hv_pmos w=1u l=0.6u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xinvtrim_n trimb trim_mode vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u

* trim cascode and copy to test_sense
xcascode copy casc col vss sg13_hv_nmos w=10u l=1u ng=2 as=3p ad=6p ps=12.4u pd=24.8u ; holds col at 0.9 to 1.35 V, amid the read levels, l for vdd on the drain when off
xcopy_diode copy copy vdd vdd sg13_hv_pmos w=8u l=8u ng=1 as=4.8p ad=4.8p ps=17.2u pd=17.2u ; 64 um2, pair near 0.4% sigma, low VSG for the cascode
xcopy_out test_sense copy vdd vdd sg13_hv_pmos w=8u l=8u ng=1 as=4.8p ad=4.8p ps=17.2u pd=17.2u
xcopy_off copy trim_mode vdd vdd sg13_hv_pmos w=0.5u l=0.6u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u

* half step, ihalf stacked through the cascode bias diode into the mirror diode
xhalf_on casc trimb ihalf vdd sg13_hv_pmos w=1u l=0.6u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u ; pmos, casc sits near 2 V
xcasc_upper casc casc stack vss sg13_hv_nmos w=2u l=2u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u ; two VGS at 23 nA above the mirror diode
xcasc_lower stack stack half vss sg13_hv_nmos w=2u l=2u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
xhalf_diode half half vss vss sg13_hv_nmos w=2u l=4u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u ; error of Iu/2 is 1% of the copy, so small is enough
xhalf_out test_sense half vss vss sg13_hv_nmos w=2u l=4u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
xcasc_off casc trimb vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u
xhalf_off half trimb vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u

.ends
