.subckt sampler col shs shr out_signal out_reset ibuf vdd vss

* buffer bias
xref ibuf ibuf vdd vdd sg13_hv_pmos w=1.5u l=6u ng=1 as=0.9p ad=0.9p ps=4.2u pd=4.2u ; unit of the 1:12 mirror, 0.425 uA in at typical

* signal sample
xswitch_s col shs hold_s vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u ; small for little charge, l for vdd on the gate
xcap_s hold_s vss cap_cmim w=18.26u l=18.26u ; 0.5 pF, top plate on the held node
xfollow_s vss hold_s out_signal out_signal sg13_hv_pmos w=16u l=2u ng=2 as=4.8p ad=9.6p ps=17.2u pd=34.4u ; own n-well at the source, 32 um2 for 0.8 mV sigma
xsource_s out_signal ibuf vdd vdd sg13_hv_pmos w=1.5u l=6u ng=1 m=12 as=0.9p ad=0.9p ps=4.2u pd=4.2u ; 5.1 uA at typical, 7.1 uA at fast_hot, long for low noise

* reset sample
xswitch_r col shr hold_r vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xcap_r hold_r vss cap_cmim w=18.26u l=18.26u
xfollow_r vss hold_r out_reset out_reset sg13_hv_pmos w=16u l=2u ng=2 as=4.8p ad=9.6p ps=17.2u pd=34.4u
xsource_r out_reset ibuf vdd vdd sg13_hv_pmos w=1.5u l=6u ng=1 m=12 as=0.9p ad=0.9p ps=4.2u pd=4.2u

.ends
