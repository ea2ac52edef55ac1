.subckt bias vdd vss code4 code3 code2 code1 code0 check_high range1 range0 vbias ihalf ibuf

* beta multiplier, I0 = UT ln(8) / R, about 1 uA
xm1 gate_n gate_n vss vss sg13_hv_nmos w=40u l=5u ng=4 as=24p ad=24p ps=45u pd=45u ; weak inversion at 1 uA, 200 um2 for 0.5 mV sigma, long against DIBL
xm2 gate_p gate_n source_r vss sg13_hv_nmos w=320u l=5u ng=32 as=192p ad=192p ps=360u pd=360u ; eight times xm1 for ln(8)
xr source_r vss vss rppd w=1u l=23.76u b=9 ; 64 kohm sets I0 so that code 12 gives 2 uA at typical, 249 um in ten stripes once the model counts the bends
xm3 gate_n gate_p vdd vdd sg13_hv_pmos w=11u l=6u ng=22 as=6.6p ad=6.6p ps=34u pd=34u ; 22 fingers of the dac unit, so Iu = I0 / 22
xm4 gate_p gate_p vdd vdd sg13_hv_pmos w=11u l=6u ng=22 as=6.6p ad=6.6p ps=34u pd=34u ; reference diode of the dac, same fingers as xm3

* start-up, idle once start has charged to vdd
xstart_sense start gate_p vdd vdd sg13_hv_pmos w=2u l=6u as=1.2p ad=1.2p ps=5.2u pd=5.2u ; about 0.2 uA copy, outpaces the ramp on start_hold
xstart_hold start vss cap_cmim w=12u l=12u ; 0.2 pF, four times the kick gate that couples start to vdd
xstart_kick gate_n start vdd vdd sg13_hv_pmos w=1u l=20u as=0.6p ad=0.6p ps=3.2u pd=3.2u ; long, a few uA into xm1 while start is low

* buffer reference and half step
xbuf ibuf gate_n vss vss sg13_hv_nmos w=17u l=5u ng=2 as=10.2p ad=10.2p ps=19.6u pd=19.6u ; 0.425 uA, so each buffer stays under 8 uA at fast_hot and the bias under 6 uA
xhalf ihalf gate_p vdd vdd sg13_hv_pmos w=0.5u l=12u as=0.3p ad=0.3p ps=2.2u pd=2.2u ; dac unit at twice its length, Iu/2

* Dac units, 0.5u by 6u for about 3% sigma at ss and -20 C, each its own instance. Thirty fixed
* units and code 12 nominal put the spread of the untrimmed current, 0.71 to 1.30 times typical,
* two codes inside each end.
xu0 vbias gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xu1 vbias gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xu2 vbias gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xu3 vbias gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xu4 vbias gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xu5 vbias gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xu6 vbias gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xu7 vbias gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xu8 vbias gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xu9 vbias gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xu10 vbias gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xu11 vbias gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xu12 vbias gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xu13 vbias gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xu14 vbias gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xu15 vbias gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xu16 vbias gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xu17 vbias gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xu18 vbias gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xu19 vbias gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xu20 vbias gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xu21 vbias gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xu22 vbias gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xu23 vbias gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xu24 vbias gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xu25 vbias gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xu26 vbias gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xu27 vbias gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xu28 vbias gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xu29 vbias gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xb0_0 bit0 gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xb1_0 bit1 gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xb1_1 bit1 gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xb2_0 bit2 gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xb2_1 bit2 gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xb2_2 bit2 gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xb2_3 bit2 gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xb3_0 bit3 gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xb3_1 bit3 gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xb3_2 bit3 gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xb3_3 bit3 gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xb3_4 bit3 gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xb3_5 bit3 gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xb3_6 bit3 gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xb3_7 bit3 gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xb4_0 bit4 gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xb4_1 bit4 gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xb4_2 bit4 gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xb4_3 bit4 gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xb4_4 bit4 gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xb4_5 bit4 gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xb4_6 bit4 gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xb4_7 bit4 gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xb4_8 bit4 gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xb4_9 bit4 gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xb4_10 bit4 gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xb4_11 bit4 gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xb4_12 bit4 gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xb4_13 bit4 gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xb4_14 bit4 gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xb4_15 bit4 gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u

* dac switches, pass the unit currents down to vbias with vdd on the gate
xs0 bit0 code0 vbias vss sg13_hv_nmos w=1u l=0.6u as=0.6p ad=0.6p ps=3.2u pd=3.2u ; l for vdd across the oxide
xs1 bit1 code1 vbias vss sg13_hv_nmos w=1u l=0.6u as=0.6p ad=0.6p ps=3.2u pd=3.2u
xs2 bit2 code2 vbias vss sg13_hv_nmos w=1u l=0.6u as=0.6p ad=0.6p ps=3.2u pd=3.2u
xs3 bit3 code3 vbias vss sg13_hv_nmos w=1u l=0.6u as=0.6p ad=0.6p ps=3.2u pd=3.2u
xs4 bit4 code4 vbias vss sg13_hv_nmos w=1u l=0.6u as=0.6p ad=0.6p ps=3.2u pd=3.2u

* One more unit for the end check at code 31. The trim path subtracts half a step, so a strobe at
* code 31 plus this unit compares the target with the current half a step above code 31.
xb5_0 bit5 gate_p vdd vdd sg13_hv_pmos w=0.5u l=6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xs5 bit5 check_high vbias vss sg13_hv_nmos w=1u l=0.6u as=0.6p ad=0.6p ps=3.2u pd=3.2u

* range complements
xr1p range1_n range1 vdd vdd sg13_hv_pmos w=1u l=0.6u as=0.6p ad=0.6p ps=3.2u pd=3.2u ; minimum inverter at vdd
xr1n range1_n range1 vss vss sg13_hv_nmos w=0.5u l=0.6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xr0p range0_n range0 vdd vdd sg13_hv_pmos w=1u l=0.6u as=0.6p ad=0.6p ps=3.2u pd=3.2u
xr0n range0_n range0 vss vss sg13_hv_nmos w=0.5u l=0.6u as=0.3p ad=0.3p ps=2.2u pd=2.2u

* vbias diode, segments of the sink's finger: 8, 4, 2, 1 in use for range 00, 01, 10, 11
* A segment out of use has its gate on vss, not on vbias, so the line's kick at each read meets
* only the gates in use and vbias relaxes faster on the higher ranges. Its drain stays on vbias with
* the device off, so no drain switch is needed and no drain floats.
xd1 vbias vbias vss vss sg13_hv_nmos w=5u l=8u ng=1 as=3p ad=3p ps=11.2u pd=11.2u ; one sink finger, always in
xd2 vbias gate2 vss vss sg13_hv_nmos w=5u l=8u ng=1 as=3p ad=3p ps=11.2u pd=11.2u
xd3 vbias gate34 vss vss sg13_hv_nmos w=5u l=8u ng=1 as=3p ad=3p ps=11.2u pd=11.2u
xd4 vbias gate34 vss vss sg13_hv_nmos w=5u l=8u ng=1 as=3p ad=3p ps=11.2u pd=11.2u
xd5 vbias gate58 vss vss sg13_hv_nmos w=5u l=8u ng=1 as=3p ad=3p ps=11.2u pd=11.2u
xd6 vbias gate58 vss vss sg13_hv_nmos w=5u l=8u ng=1 as=3p ad=3p ps=11.2u pd=11.2u
xd7 vbias gate58 vss vss sg13_hv_nmos w=5u l=8u ng=1 as=3p ad=3p ps=11.2u pd=11.2u
xd8 vbias gate58 vss vss sg13_hv_nmos w=5u l=8u ng=1 as=3p ad=3p ps=11.2u pd=11.2u

* gate switches, carrying no dc current, so minimum size
xp2a vbias range1_n gate2 vss sg13_hv_nmos w=0.5u l=0.6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xp2b vbias range0_n gate2 vss sg13_hv_nmos w=0.5u l=0.6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xp34 vbias range1_n gate34 vss sg13_hv_nmos w=0.5u l=0.6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xp58a vbias range1_n gate58_mid vss sg13_hv_nmos w=0.5u l=0.6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xp58b gate58_mid range0_n gate58 vss sg13_hv_nmos w=0.5u l=0.6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xp58c gate58_mid range1 vss vss sg13_hv_nmos w=0.5u l=0.6u as=0.3p ad=0.3p ps=2.2u pd=2.2u ; holds the pair's middle on range 11, where both halves are open; minimum, no dc current

* gate pull-downs, the complements of the gate switches
xo2a gate2 range1 off2_mid vss sg13_hv_nmos w=0.5u l=0.6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xo2b off2_mid range0 vss vss sg13_hv_nmos w=0.5u l=0.6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xo2c off2_mid range1_n vss vss sg13_hv_nmos w=0.5u l=0.6u as=0.3p ad=0.3p ps=2.2u pd=2.2u ; holds the pair's middle on range 00, where both halves are open; minimum, no dc current
xo34 gate34 range1 vss vss sg13_hv_nmos w=0.5u l=0.6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xo58a gate58 range1 vss vss sg13_hv_nmos w=0.5u l=0.6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xo58b gate58 range0 vss vss sg13_hv_nmos w=0.5u l=0.6u as=0.3p ad=0.3p ps=2.2u pd=2.2u
.ends
