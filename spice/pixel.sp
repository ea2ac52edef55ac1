.subckt pixel pd col sel rst vdd vss

* soft reset
xreset vdd rst pd vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u ; l for vdd across the oxide between resets

* follower and select
xfollow vdd pd src vss sg13_hv_nmos w=6u l=0.6u ng=2 as=1.8p ad=3.6p ps=7.2u pd=14.4u ; wide for low VGS at 2 uA, source on the inner strip
xselect src sel col vss sg13_hv_nmos w=2u l=0.6u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u ; about 1.5 kohm on, l for vdd on the gate

.ends
