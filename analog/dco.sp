.subckt dco vdd vss en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 out
* ring: a = nand(enable, out), b = not a, out = not b
Nap a out vdd vdd pmos_lvt l=40n nfin=393 $ 8.5 mA at vgs 0.7 (gmid_np40 tt, 21.7 uA a fin); against 63 fins of fine input a stage it sets the 11 % fine range
Naq a enable vdd vdd pmos_lvt l=40n nfin=2 $ 43 uA holds a high against the stack leakage when stopped (gmid_np40 tt)
Nan a out xa vss nmos_lvt l=40n nfin=393 $ 12.0 mA at vgs 0.7 (gmid_nn40 tt, 30.6 uA a fin)
Nae xa enable vss vss nmos_lvt l=40n nfin=786 $ twice the ring fins, so the stack costs little speed (gmid_nn40 tt)
Nbp b a vdd vdd pmos_lvt l=40n nfin=393 $ 8.5 mA (gmid_np40 tt)
Nbn b a vss vss nmos_lvt l=40n nfin=393 $ 12.0 mA (gmid_nn40 tt)
Ncp out b vdd vdd pmos_lvt l=40n nfin=393 $ 8.5 mA (gmid_np40 tt)
Ncn out b vss vss nmos_lvt l=40n nfin=393 $ 12.0 mA (gmid_nn40 tt)

* enable buffer: the stack and footer gates are about 140 fF and couple to the ring, so a stiff driver holds them
Nebp enableb en vdd vdd pmos_lvt l=20n nfin=4 $ 0.5 fF on en; tpd 14 ps into 5 fF (inverter_delay tt, 20n, nfin 4)
Nebn enableb en vss vss nmos_lvt l=20n nfin=4 $ pairs Nebp
Nenp enable enableb vdd vdd pmos_lvt l=20n nfin=64 $ 140 fF of stack and footer gate; tpd 17.7 ps into 20 fF at nfin 16 (inverter_delay tt, 20n)
Nenn enable enableb vss vss nmos_lvt l=20n nfin=64 $ pairs Nenp
Nfe vf enable vss vss nmos_lvt l=20n nfin=1000 $ cuts the first stage's fine pull-downs when stopped; 16 fins a fin of input keep its drop small

* fixed load, which with the switches off sets the fastest band
Cfa a vss {115f*passive_scale}
Cfb b vss {115f*passive_scale}
Cfout out vss {115f*passive_scale}

* band bank: each nmos switch is the capacitor. Its source floats when the switch is off, so
* only the drain side loads the ring; the resistor gives the floating plate a dc level.
Ns0a a switch0 plate0a vss nmos_lvt l=20n nfin=930 $ 56 fF on at 60.1 aF a fin (gmid_nn20 tt)
Rs0a plate0a a {1meg*passive_scale}
Ns0b b switch0 plate0b vss nmos_lvt l=20n nfin=930 $ 56 fF on at 60.1 aF a fin (gmid_nn20 tt)
Rs0b plate0b b {1meg*passive_scale}
Ns0out out switch0 plate0out vss nmos_lvt l=20n nfin=930 $ 56 fF on at 60.1 aF a fin (gmid_nn20 tt)
Rs0out plate0out out {1meg*passive_scale}
Ns1a a switch1 plate1a vss nmos_lvt l=20n nfin=1860 $ 112 fF on at 60.1 aF a fin (gmid_nn20 tt)
Rs1a plate1a a {1meg*passive_scale}
Ns1b b switch1 plate1b vss nmos_lvt l=20n nfin=1860 $ 112 fF on at 60.1 aF a fin (gmid_nn20 tt)
Rs1b plate1b b {1meg*passive_scale}
Ns1out out switch1 plate1out vss nmos_lvt l=20n nfin=1860 $ 112 fF on at 60.1 aF a fin (gmid_nn20 tt)
Rs1out plate1out out {1meg*passive_scale}
Ns2a a switch2 plate2a vss nmos_lvt l=20n nfin=3720 $ 224 fF on at 60.1 aF a fin (gmid_nn20 tt)
Rs2a plate2a a {1meg*passive_scale}
Ns2b b switch2 plate2b vss nmos_lvt l=20n nfin=3720 $ 224 fF on at 60.1 aF a fin (gmid_nn20 tt)
Rs2b plate2b b {1meg*passive_scale}
Ns2out out switch2 plate2out vss nmos_lvt l=20n nfin=3720 $ 224 fF on at 60.1 aF a fin (gmid_nn20 tt)
Rs2out plate2out out {1meg*passive_scale}
Ns3a a switch3 plate3a vss nmos_lvt l=20n nfin=7440 $ 447 fF on at 60.1 aF a fin (gmid_nn20 tt)
Rs3a plate3a a {1meg*passive_scale}
Ns3b b switch3 plate3b vss nmos_lvt l=20n nfin=7440 $ 447 fF on at 60.1 aF a fin (gmid_nn20 tt)
Rs3b plate3b b {1meg*passive_scale}
Ns3out out switch3 plate3out vss nmos_lvt l=20n nfin=7440 $ 447 fF on at 60.1 aF a fin (gmid_nn20 tt)
Rs3out plate3out out {1meg*passive_scale}
Ns4a a switch4 plate4a vss nmos_lvt l=20n nfin=14880 $ 894 fF on at 60.1 aF a fin (gmid_nn20 tt)
Rs4a plate4a a {1meg*passive_scale}
Ns4b b switch4 plate4b vss nmos_lvt l=20n nfin=14880 $ 894 fF on at 60.1 aF a fin (gmid_nn20 tt)
Rs4b plate4b b {1meg*passive_scale}
Ns4out out switch4 plate4out vss nmos_lvt l=20n nfin=14880 $ 894 fF on at 60.1 aF a fin (gmid_nn20 tt)
Rs4out plate4out out {1meg*passive_scale}

* band drivers: a band line is the gate of its switches, about as much capacitance as it
* switches, so each has three stages ending in a fin for every 3 fF, which settles the band
* within a period or two
Nbp00 band0_b band0 vdd vdd pmos_lvt l=20n nfin=4 $ 0.48 fF of input (gmid_nn20, gmid_np20 tt)
Nbn00 band0_b band0 vss vss nmos_lvt l=20n nfin=4 $ pairs Nbp00
Nbp01 band0_c band0_b vdd vdd pmos_lvt l=20n nfin=16 $ fanout 4
Nbn01 band0_c band0_b vss vss nmos_lvt l=20n nfin=16 $ pairs Nbp01
Nbp02 switch0 band0_c vdd vdd pmos_lvt l=20n nfin=56 $ 168 fF of switch gate; about 30 ps at 0.1 mS a fin (gmid_nn20 tt)
Nbn02 switch0 band0_c vss vss nmos_lvt l=20n nfin=56 $ pairs Nbp02
Nbp10 band1_b band1 vdd vdd pmos_lvt l=20n nfin=4 $ 0.48 fF of input (gmid_nn20, gmid_np20 tt)
Nbn10 band1_b band1 vss vss nmos_lvt l=20n nfin=4 $ pairs Nbp10
Nbp11 band1_c band1_b vdd vdd pmos_lvt l=20n nfin=24 $ fanout 6
Nbn11 band1_c band1_b vss vss nmos_lvt l=20n nfin=24 $ pairs Nbp11
Nbp12 switch1 band1_c vdd vdd pmos_lvt l=20n nfin=112 $ 335 fF of switch gate; about 30 ps at 0.1 mS a fin (gmid_nn20 tt)
Nbn12 switch1 band1_c vss vss nmos_lvt l=20n nfin=112 $ pairs Nbp12
Nbp20 band2_b band2 vdd vdd pmos_lvt l=20n nfin=4 $ 0.48 fF of input (gmid_nn20, gmid_np20 tt)
Nbn20 band2_b band2 vss vss nmos_lvt l=20n nfin=4 $ pairs Nbp20
Nbp21 band2_c band2_b vdd vdd pmos_lvt l=20n nfin=32 $ fanout 8
Nbn21 band2_c band2_b vss vss nmos_lvt l=20n nfin=32 $ pairs Nbp21
Nbp22 switch2 band2_c vdd vdd pmos_lvt l=20n nfin=224 $ 671 fF of switch gate; about 30 ps at 0.1 mS a fin (gmid_nn20 tt)
Nbn22 switch2 band2_c vss vss nmos_lvt l=20n nfin=224 $ pairs Nbp22
Nbp30 band3_b band3 vdd vdd pmos_lvt l=20n nfin=4 $ 0.48 fF of input (gmid_nn20, gmid_np20 tt)
Nbn30 band3_b band3 vss vss nmos_lvt l=20n nfin=4 $ pairs Nbp30
Nbp31 band3_c band3_b vdd vdd pmos_lvt l=20n nfin=48 $ fanout 12
Nbn31 band3_c band3_b vss vss nmos_lvt l=20n nfin=48 $ pairs Nbp31
Nbp32 switch3 band3_c vdd vdd pmos_lvt l=20n nfin=448 $ 1341 fF of switch gate; about 30 ps at 0.1 mS a fin (gmid_nn20 tt)
Nbn32 switch3 band3_c vss vss nmos_lvt l=20n nfin=448 $ pairs Nbp32
Nbp40 band4_b band4 vdd vdd pmos_lvt l=20n nfin=4 $ 0.48 fF of input (gmid_nn20, gmid_np20 tt)
Nbn40 band4_b band4 vss vss nmos_lvt l=20n nfin=4 $ pairs Nbp40
Nbp41 band4_c band4_b vdd vdd pmos_lvt l=20n nfin=64 $ fanout 16
Nbn41 band4_c band4_b vss vss nmos_lvt l=20n nfin=64 $ pairs Nbp41
Nbp42 switch4 band4_c vdd vdd pmos_lvt l=20n nfin=896 $ 2683 fF of switch gate; about 30 ps at 0.1 mS a fin (gmid_nn20 tt)
Nbn42 switch4 band4_c vss vss nmos_lvt l=20n nfin=896 $ pairs Nbp42

* fine array: six binary weights of tri-state drivers, each on all three stages with its own input
* units and its own enables at the rails of every stage, so that the frequency is linear in the added
* drive. One fin a stage is the LSB. The enables of a weight's three stages are not shared: a shared
* rail node couples the stages through the input units of an off weight.
* weight 1
Nip0 fineb0 fine0 vdd vdd pmos_lvt l=20n nfin=1 $ one fin, 0.12 fF of input; edges of about 10 ps so that a weight's rail nodes move gently (development runs)
Nin0 fineb0 fine0 vss vss nmos_lvt l=20n nfin=1 $ pairs Nip0
Nop0 fineo0 fineb0 vdd vdd pmos_lvt l=20n nfin=1 $ drives 6 fins of enable gate, as Nip0
Non0 fineo0 fineb0 vss vss nmos_lvt l=20n nfin=1 $ pairs Nop0
Npe0a up0a fineb0 vdd vdd pmos_lvt l=20n nfin=2 $ two fins a fin of input: a small rail node shares little charge with the stage when off, which keeps the fine range flat over the bands
Nne0a down0a fineo0 vf vss nmos_lvt l=20n nfin=2 $ pairs Npe0a
Nfp0a0 a out up0a vdd pmos_lvt l=52n nfin=1 $ one fin a stage an LSB; 52 nm sets the fine range against the 393-fin ring (development runs)
Nfn0a0 a out down0a vss nmos_lvt l=52n nfin=1 $ pairs Nfp0a0
Npe0b up0b fineb0 vdd vdd pmos_lvt l=20n nfin=2 $ two fins a fin of input: a small rail node shares little charge with the stage when off, which keeps the fine range flat over the bands
Nne0b down0b fineo0 vss vss nmos_lvt l=20n nfin=2 $ pairs Npe0b
Nfp0b0 b a up0b vdd pmos_lvt l=52n nfin=1 $ one fin a stage an LSB; 52 nm sets the fine range against the 393-fin ring (development runs)
Nfn0b0 b a down0b vss nmos_lvt l=52n nfin=1 $ pairs Nfp0b0
Npe0out up0out fineb0 vdd vdd pmos_lvt l=20n nfin=2 $ two fins a fin of input: a small rail node shares little charge with the stage when off, which keeps the fine range flat over the bands
Nne0out down0out fineo0 vss vss nmos_lvt l=20n nfin=2 $ pairs Npe0out
Nfp0out0 out b up0out vdd pmos_lvt l=52n nfin=1 $ one fin a stage an LSB; 52 nm sets the fine range against the 393-fin ring (development runs)
Nfn0out0 out b down0out vss nmos_lvt l=52n nfin=1 $ pairs Nfp0out0
* weight 2
Nip1 fineb1 fine1 vdd vdd pmos_lvt l=20n nfin=1 $ a fin for every four of the weight, so every weight switches within a few ps of the others
Nin1 fineb1 fine1 vss vss nmos_lvt l=20n nfin=1 $ pairs Nip1
Nop1 fineo1 fineb1 vdd vdd pmos_lvt l=20n nfin=1 $ drives 12 fins of enable gate, as Nip1
Non1 fineo1 fineb1 vss vss nmos_lvt l=20n nfin=1 $ pairs Nop1
Npe1a up1a fineb1 vdd vdd pmos_lvt l=20n nfin=4 $ two fins a fin of input: a small rail node shares little charge with the stage when off, which keeps the fine range flat over the bands
Nne1a down1a fineo1 vf vss nmos_lvt l=20n nfin=4 $ pairs Npe1a
Nfp1a0 a out up1a vdd pmos_lvt l=52n nfin=2 $ 2 fins, as 2 LSB
Nfn1a0 a out down1a vss nmos_lvt l=52n nfin=2 $ pairs Nfp1a0
Npe1b up1b fineb1 vdd vdd pmos_lvt l=20n nfin=4 $ two fins a fin of input: a small rail node shares little charge with the stage when off, which keeps the fine range flat over the bands
Nne1b down1b fineo1 vss vss nmos_lvt l=20n nfin=4 $ pairs Npe1b
Nfp1b0 b a up1b vdd pmos_lvt l=52n nfin=2 $ 2 fins, as 2 LSB
Nfn1b0 b a down1b vss nmos_lvt l=52n nfin=2 $ pairs Nfp1b0
Npe1out up1out fineb1 vdd vdd pmos_lvt l=20n nfin=4 $ two fins a fin of input: a small rail node shares little charge with the stage when off, which keeps the fine range flat over the bands
Nne1out down1out fineo1 vss vss nmos_lvt l=20n nfin=4 $ pairs Npe1out
Nfp1out0 out b up1out vdd pmos_lvt l=52n nfin=2 $ 2 fins, as 2 LSB
Nfn1out0 out b down1out vss nmos_lvt l=52n nfin=2 $ pairs Nfp1out0
* weight 4
Nip2 fineb2 fine2 vdd vdd pmos_lvt l=20n nfin=1 $ a fin for every four of the weight, so every weight switches within a few ps of the others
Nin2 fineb2 fine2 vss vss nmos_lvt l=20n nfin=1 $ pairs Nip2
Nop2 fineo2 fineb2 vdd vdd pmos_lvt l=20n nfin=1 $ drives 24 fins of enable gate, as Nip2
Non2 fineo2 fineb2 vss vss nmos_lvt l=20n nfin=1 $ pairs Nop2
Npe2a up2a fineb2 vdd vdd pmos_lvt l=20n nfin=8 $ two fins a fin of input: a small rail node shares little charge with the stage when off, which keeps the fine range flat over the bands
Nne2a down2a fineo2 vf vss nmos_lvt l=20n nfin=8 $ pairs Npe2a
Nfp2a0 a out up2a vdd pmos_lvt l=52n nfin=4 $ 4 fins, as 4 LSB
Nfn2a0 a out down2a vss nmos_lvt l=52n nfin=4 $ pairs Nfp2a0
Npe2b up2b fineb2 vdd vdd pmos_lvt l=20n nfin=8 $ two fins a fin of input: a small rail node shares little charge with the stage when off, which keeps the fine range flat over the bands
Nne2b down2b fineo2 vss vss nmos_lvt l=20n nfin=8 $ pairs Npe2b
Nfp2b0 b a up2b vdd pmos_lvt l=52n nfin=4 $ 4 fins, as 4 LSB
Nfn2b0 b a down2b vss nmos_lvt l=52n nfin=4 $ pairs Nfp2b0
Npe2out up2out fineb2 vdd vdd pmos_lvt l=20n nfin=8 $ two fins a fin of input: a small rail node shares little charge with the stage when off, which keeps the fine range flat over the bands
Nne2out down2out fineo2 vss vss nmos_lvt l=20n nfin=8 $ pairs Npe2out
Nfp2out0 out b up2out vdd pmos_lvt l=52n nfin=4 $ 4 fins, as 4 LSB
Nfn2out0 out b down2out vss nmos_lvt l=52n nfin=4 $ pairs Nfp2out0
* weight 8
Nip3 fineb3 fine3 vdd vdd pmos_lvt l=20n nfin=2 $ a fin for every four of the weight, so every weight switches within a few ps of the others
Nin3 fineb3 fine3 vss vss nmos_lvt l=20n nfin=2 $ pairs Nip3
Nop3 fineo3 fineb3 vdd vdd pmos_lvt l=20n nfin=2 $ drives 48 fins of enable gate, as Nip3
Non3 fineo3 fineb3 vss vss nmos_lvt l=20n nfin=2 $ pairs Nop3
Npe3a up3a fineb3 vdd vdd pmos_lvt l=20n nfin=16 $ two fins a fin of input: a small rail node shares little charge with the stage when off, which keeps the fine range flat over the bands
Nne3a down3a fineo3 vf vss nmos_lvt l=20n nfin=16 $ pairs Npe3a
Nfp3a0 a out up3a vdd pmos_lvt l=52n nfin=4 $ 4-fin unit, 2 a stage for matching
Nfn3a0 a out down3a vss nmos_lvt l=52n nfin=4 $ pairs Nfp3a0
Nfp3a1 a out up3a vdd pmos_lvt l=52n nfin=4 $ 4-fin unit, 2 a stage for matching
Nfn3a1 a out down3a vss nmos_lvt l=52n nfin=4 $ pairs Nfp3a1
Npe3b up3b fineb3 vdd vdd pmos_lvt l=20n nfin=16 $ two fins a fin of input: a small rail node shares little charge with the stage when off, which keeps the fine range flat over the bands
Nne3b down3b fineo3 vss vss nmos_lvt l=20n nfin=16 $ pairs Npe3b
Nfp3b0 b a up3b vdd pmos_lvt l=52n nfin=4 $ 4-fin unit, 2 a stage for matching
Nfn3b0 b a down3b vss nmos_lvt l=52n nfin=4 $ pairs Nfp3b0
Nfp3b1 b a up3b vdd pmos_lvt l=52n nfin=4 $ 4-fin unit, 2 a stage for matching
Nfn3b1 b a down3b vss nmos_lvt l=52n nfin=4 $ pairs Nfp3b1
Npe3out up3out fineb3 vdd vdd pmos_lvt l=20n nfin=16 $ two fins a fin of input: a small rail node shares little charge with the stage when off, which keeps the fine range flat over the bands
Nne3out down3out fineo3 vss vss nmos_lvt l=20n nfin=16 $ pairs Npe3out
Nfp3out0 out b up3out vdd pmos_lvt l=52n nfin=4 $ 4-fin unit, 2 a stage for matching
Nfn3out0 out b down3out vss nmos_lvt l=52n nfin=4 $ pairs Nfp3out0
Nfp3out1 out b up3out vdd pmos_lvt l=52n nfin=4 $ 4-fin unit, 2 a stage for matching
Nfn3out1 out b down3out vss nmos_lvt l=52n nfin=4 $ pairs Nfp3out1
* weight 16
Nip4 fineb4 fine4 vdd vdd pmos_lvt l=20n nfin=4 $ a fin for every four of the weight, so every weight switches within a few ps of the others
Nin4 fineb4 fine4 vss vss nmos_lvt l=20n nfin=4 $ pairs Nip4
Nop4 fineo4 fineb4 vdd vdd pmos_lvt l=20n nfin=4 $ drives 96 fins of enable gate, as Nip4
Non4 fineo4 fineb4 vss vss nmos_lvt l=20n nfin=4 $ pairs Nop4
Npe4a up4a fineb4 vdd vdd pmos_lvt l=20n nfin=32 $ two fins a fin of input: a small rail node shares little charge with the stage when off, which keeps the fine range flat over the bands
Nne4a down4a fineo4 vf vss nmos_lvt l=20n nfin=32 $ pairs Npe4a
Nfp4a0 a out up4a vdd pmos_lvt l=52n nfin=4 $ 4-fin unit, 4 a stage for matching
Nfn4a0 a out down4a vss nmos_lvt l=52n nfin=4 $ pairs Nfp4a0
Nfp4a1 a out up4a vdd pmos_lvt l=52n nfin=4 $ 4-fin unit, 4 a stage for matching
Nfn4a1 a out down4a vss nmos_lvt l=52n nfin=4 $ pairs Nfp4a1
Nfp4a2 a out up4a vdd pmos_lvt l=52n nfin=4 $ 4-fin unit, 4 a stage for matching
Nfn4a2 a out down4a vss nmos_lvt l=52n nfin=4 $ pairs Nfp4a2
Nfp4a3 a out up4a vdd pmos_lvt l=52n nfin=4 $ 4-fin unit, 4 a stage for matching
Nfn4a3 a out down4a vss nmos_lvt l=52n nfin=4 $ pairs Nfp4a3
Npe4b up4b fineb4 vdd vdd pmos_lvt l=20n nfin=32 $ two fins a fin of input: a small rail node shares little charge with the stage when off, which keeps the fine range flat over the bands
Nne4b down4b fineo4 vss vss nmos_lvt l=20n nfin=32 $ pairs Npe4b
Nfp4b0 b a up4b vdd pmos_lvt l=52n nfin=4 $ 4-fin unit, 4 a stage for matching
Nfn4b0 b a down4b vss nmos_lvt l=52n nfin=4 $ pairs Nfp4b0
Nfp4b1 b a up4b vdd pmos_lvt l=52n nfin=4 $ 4-fin unit, 4 a stage for matching
Nfn4b1 b a down4b vss nmos_lvt l=52n nfin=4 $ pairs Nfp4b1
Nfp4b2 b a up4b vdd pmos_lvt l=52n nfin=4 $ 4-fin unit, 4 a stage for matching
Nfn4b2 b a down4b vss nmos_lvt l=52n nfin=4 $ pairs Nfp4b2
Nfp4b3 b a up4b vdd pmos_lvt l=52n nfin=4 $ 4-fin unit, 4 a stage for matching
Nfn4b3 b a down4b vss nmos_lvt l=52n nfin=4 $ pairs Nfp4b3
Npe4out up4out fineb4 vdd vdd pmos_lvt l=20n nfin=32 $ two fins a fin of input: a small rail node shares little charge with the stage when off, which keeps the fine range flat over the bands
Nne4out down4out fineo4 vss vss nmos_lvt l=20n nfin=32 $ pairs Npe4out
Nfp4out0 out b up4out vdd pmos_lvt l=52n nfin=4 $ 4-fin unit, 4 a stage for matching
Nfn4out0 out b down4out vss nmos_lvt l=52n nfin=4 $ pairs Nfp4out0
Nfp4out1 out b up4out vdd pmos_lvt l=52n nfin=4 $ 4-fin unit, 4 a stage for matching
Nfn4out1 out b down4out vss nmos_lvt l=52n nfin=4 $ pairs Nfp4out1
Nfp4out2 out b up4out vdd pmos_lvt l=52n nfin=4 $ 4-fin unit, 4 a stage for matching
Nfn4out2 out b down4out vss nmos_lvt l=52n nfin=4 $ pairs Nfp4out2
Nfp4out3 out b up4out vdd pmos_lvt l=52n nfin=4 $ 4-fin unit, 4 a stage for matching
Nfn4out3 out b down4out vss nmos_lvt l=52n nfin=4 $ pairs Nfp4out3
* weight 32
Nip5 fineb5 fine5 vdd vdd pmos_lvt l=20n nfin=8 $ a fin for every four of the weight, so every weight switches within a few ps of the others
Nin5 fineb5 fine5 vss vss nmos_lvt l=20n nfin=8 $ pairs Nip5
Nop5 fineo5 fineb5 vdd vdd pmos_lvt l=20n nfin=8 $ drives 192 fins of enable gate, as Nip5
Non5 fineo5 fineb5 vss vss nmos_lvt l=20n nfin=8 $ pairs Nop5
Npe5a up5a fineb5 vdd vdd pmos_lvt l=20n nfin=64 $ two fins a fin of input: a small rail node shares little charge with the stage when off, which keeps the fine range flat over the bands
Nne5a down5a fineo5 vf vss nmos_lvt l=20n nfin=64 $ pairs Npe5a
Nfp5a0 a out up5a vdd pmos_lvt l=52n nfin=4 $ 4-fin unit, 8 a stage for matching
Nfn5a0 a out down5a vss nmos_lvt l=52n nfin=4 $ pairs Nfp5a0
Nfp5a1 a out up5a vdd pmos_lvt l=52n nfin=4 $ 4-fin unit, 8 a stage for matching
Nfn5a1 a out down5a vss nmos_lvt l=52n nfin=4 $ pairs Nfp5a1
Nfp5a2 a out up5a vdd pmos_lvt l=52n nfin=4 $ 4-fin unit, 8 a stage for matching
Nfn5a2 a out down5a vss nmos_lvt l=52n nfin=4 $ pairs Nfp5a2
Nfp5a3 a out up5a vdd pmos_lvt l=52n nfin=4 $ 4-fin unit, 8 a stage for matching
Nfn5a3 a out down5a vss nmos_lvt l=52n nfin=4 $ pairs Nfp5a3
Nfp5a4 a out up5a vdd pmos_lvt l=52n nfin=4 $ 4-fin unit, 8 a stage for matching
Nfn5a4 a out down5a vss nmos_lvt l=52n nfin=4 $ pairs Nfp5a4
Nfp5a5 a out up5a vdd pmos_lvt l=52n nfin=4 $ 4-fin unit, 8 a stage for matching
Nfn5a5 a out down5a vss nmos_lvt l=52n nfin=4 $ pairs Nfp5a5
Nfp5a6 a out up5a vdd pmos_lvt l=52n nfin=4 $ 4-fin unit, 8 a stage for matching
Nfn5a6 a out down5a vss nmos_lvt l=52n nfin=4 $ pairs Nfp5a6
Nfp5a7 a out up5a vdd pmos_lvt l=52n nfin=4 $ 4-fin unit, 8 a stage for matching
Nfn5a7 a out down5a vss nmos_lvt l=52n nfin=4 $ pairs Nfp5a7
Npe5b up5b fineb5 vdd vdd pmos_lvt l=20n nfin=64 $ two fins a fin of input: a small rail node shares little charge with the stage when off, which keeps the fine range flat over the bands
Nne5b down5b fineo5 vss vss nmos_lvt l=20n nfin=64 $ pairs Npe5b
Nfp5b0 b a up5b vdd pmos_lvt l=52n nfin=4 $ 4-fin unit, 8 a stage for matching
Nfn5b0 b a down5b vss nmos_lvt l=52n nfin=4 $ pairs Nfp5b0
Nfp5b1 b a up5b vdd pmos_lvt l=52n nfin=4 $ 4-fin unit, 8 a stage for matching
Nfn5b1 b a down5b vss nmos_lvt l=52n nfin=4 $ pairs Nfp5b1
Nfp5b2 b a up5b vdd pmos_lvt l=52n nfin=4 $ 4-fin unit, 8 a stage for matching
Nfn5b2 b a down5b vss nmos_lvt l=52n nfin=4 $ pairs Nfp5b2
Nfp5b3 b a up5b vdd pmos_lvt l=52n nfin=4 $ 4-fin unit, 8 a stage for matching
Nfn5b3 b a down5b vss nmos_lvt l=52n nfin=4 $ pairs Nfp5b3
Nfp5b4 b a up5b vdd pmos_lvt l=52n nfin=4 $ 4-fin unit, 8 a stage for matching
Nfn5b4 b a down5b vss nmos_lvt l=52n nfin=4 $ pairs Nfp5b4
Nfp5b5 b a up5b vdd pmos_lvt l=52n nfin=4 $ 4-fin unit, 8 a stage for matching
Nfn5b5 b a down5b vss nmos_lvt l=52n nfin=4 $ pairs Nfp5b5
Nfp5b6 b a up5b vdd pmos_lvt l=52n nfin=4 $ 4-fin unit, 8 a stage for matching
Nfn5b6 b a down5b vss nmos_lvt l=52n nfin=4 $ pairs Nfp5b6
Nfp5b7 b a up5b vdd pmos_lvt l=52n nfin=4 $ 4-fin unit, 8 a stage for matching
Nfn5b7 b a down5b vss nmos_lvt l=52n nfin=4 $ pairs Nfp5b7
Npe5out up5out fineb5 vdd vdd pmos_lvt l=20n nfin=64 $ two fins a fin of input: a small rail node shares little charge with the stage when off, which keeps the fine range flat over the bands
Nne5out down5out fineo5 vss vss nmos_lvt l=20n nfin=64 $ pairs Npe5out
Nfp5out0 out b up5out vdd pmos_lvt l=52n nfin=4 $ 4-fin unit, 8 a stage for matching
Nfn5out0 out b down5out vss nmos_lvt l=52n nfin=4 $ pairs Nfp5out0
Nfp5out1 out b up5out vdd pmos_lvt l=52n nfin=4 $ 4-fin unit, 8 a stage for matching
Nfn5out1 out b down5out vss nmos_lvt l=52n nfin=4 $ pairs Nfp5out1
Nfp5out2 out b up5out vdd pmos_lvt l=52n nfin=4 $ 4-fin unit, 8 a stage for matching
Nfn5out2 out b down5out vss nmos_lvt l=52n nfin=4 $ pairs Nfp5out2
Nfp5out3 out b up5out vdd pmos_lvt l=52n nfin=4 $ 4-fin unit, 8 a stage for matching
Nfn5out3 out b down5out vss nmos_lvt l=52n nfin=4 $ pairs Nfp5out3
Nfp5out4 out b up5out vdd pmos_lvt l=52n nfin=4 $ 4-fin unit, 8 a stage for matching
Nfn5out4 out b down5out vss nmos_lvt l=52n nfin=4 $ pairs Nfp5out4
Nfp5out5 out b up5out vdd pmos_lvt l=52n nfin=4 $ 4-fin unit, 8 a stage for matching
Nfn5out5 out b down5out vss nmos_lvt l=52n nfin=4 $ pairs Nfp5out5
Nfp5out6 out b up5out vdd pmos_lvt l=52n nfin=4 $ 4-fin unit, 8 a stage for matching
Nfn5out6 out b down5out vss nmos_lvt l=52n nfin=4 $ pairs Nfp5out6
Nfp5out7 out b up5out vdd pmos_lvt l=52n nfin=4 $ 4-fin unit, 8 a stage for matching
Nfn5out7 out b down5out vss nmos_lvt l=52n nfin=4 $ pairs Nfp5out7

* rail node balance: each rail node carries its wire's 0.15 fF whatever the weight, so the
* small weights share relatively more charge with the stage when off and step short in the
* fast bands; a weight of 2^k gets (2^k - 1) times that load again
Cbup1a up1a vss {0.12f*passive_scale}
Cbdown1a down1a vss {0.12f*passive_scale}
Cbup1b up1b vss {0.12f*passive_scale}
Cbdown1b down1b vss {0.12f*passive_scale}
Cbup1out up1out vss {0.12f*passive_scale}
Cbdown1out down1out vss {0.12f*passive_scale}
Cbup2a up2a vss {0.36f*passive_scale}
Cbdown2a down2a vss {0.36f*passive_scale}
Cbup2b up2b vss {0.36f*passive_scale}
Cbdown2b down2b vss {0.36f*passive_scale}
Cbup2out up2out vss {0.36f*passive_scale}
Cbdown2out down2out vss {0.36f*passive_scale}
Cbup3a up3a vss {0.84f*passive_scale}
Cbdown3a down3a vss {0.84f*passive_scale}
Cbup3b up3b vss {0.84f*passive_scale}
Cbdown3b down3b vss {0.84f*passive_scale}
Cbup3out up3out vss {0.84f*passive_scale}
Cbdown3out down3out vss {0.84f*passive_scale}
Cbup4a up4a vss {1.8f*passive_scale}
Cbdown4a down4a vss {1.8f*passive_scale}
Cbup4b up4b vss {1.8f*passive_scale}
Cbdown4b down4b vss {1.8f*passive_scale}
Cbup4out up4out vss {1.8f*passive_scale}
Cbdown4out down4out vss {1.8f*passive_scale}
Cbup5a up5a vss {3.72f*passive_scale}
Cbdown5a down5a vss {3.72f*passive_scale}
Cbup5b up5b vss {3.72f*passive_scale}
Cbdown5b down5b vss {3.72f*passive_scale}
Cbup5out up5out vss {3.72f*passive_scale}
Cbdown5out down5out vss {3.72f*passive_scale}

* wire load
Cwa a vss {0.15f*passive_scale*wire_scale}
Cwb b vss {0.15f*passive_scale*wire_scale}
Cwout out vss {0.15f*passive_scale*wire_scale}
Cwxa xa vss {0.15f*passive_scale*wire_scale}
Cwenable enable vss {0.15f*passive_scale*wire_scale}
Cwenableb enableb vss {0.15f*passive_scale*wire_scale}
Cwvf vf vss {0.15f*passive_scale*wire_scale}
Cwplate0a plate0a vss {0.15f*passive_scale*wire_scale}
Cwplate0b plate0b vss {0.15f*passive_scale*wire_scale}
Cwplate0out plate0out vss {0.15f*passive_scale*wire_scale}
Cwplate1a plate1a vss {0.15f*passive_scale*wire_scale}
Cwplate1b plate1b vss {0.15f*passive_scale*wire_scale}
Cwplate1out plate1out vss {0.15f*passive_scale*wire_scale}
Cwplate2a plate2a vss {0.15f*passive_scale*wire_scale}
Cwplate2b plate2b vss {0.15f*passive_scale*wire_scale}
Cwplate2out plate2out vss {0.15f*passive_scale*wire_scale}
Cwplate3a plate3a vss {0.15f*passive_scale*wire_scale}
Cwplate3b plate3b vss {0.15f*passive_scale*wire_scale}
Cwplate3out plate3out vss {0.15f*passive_scale*wire_scale}
Cwplate4a plate4a vss {0.15f*passive_scale*wire_scale}
Cwplate4b plate4b vss {0.15f*passive_scale*wire_scale}
Cwplate4out plate4out vss {0.15f*passive_scale*wire_scale}
Cwband0_b band0_b vss {0.15f*passive_scale*wire_scale}
Cwband0_c band0_c vss {0.15f*passive_scale*wire_scale}
Cwswitch0 switch0 vss {0.15f*passive_scale*wire_scale}
Cwband1_b band1_b vss {0.15f*passive_scale*wire_scale}
Cwband1_c band1_c vss {0.15f*passive_scale*wire_scale}
Cwswitch1 switch1 vss {0.15f*passive_scale*wire_scale}
Cwband2_b band2_b vss {0.15f*passive_scale*wire_scale}
Cwband2_c band2_c vss {0.15f*passive_scale*wire_scale}
Cwswitch2 switch2 vss {0.15f*passive_scale*wire_scale}
Cwband3_b band3_b vss {0.15f*passive_scale*wire_scale}
Cwband3_c band3_c vss {0.15f*passive_scale*wire_scale}
Cwswitch3 switch3 vss {0.15f*passive_scale*wire_scale}
Cwband4_b band4_b vss {0.15f*passive_scale*wire_scale}
Cwband4_c band4_c vss {0.15f*passive_scale*wire_scale}
Cwswitch4 switch4 vss {0.15f*passive_scale*wire_scale}
Cwfineb0 fineb0 vss {0.15f*passive_scale*wire_scale}
Cwfineo0 fineo0 vss {0.15f*passive_scale*wire_scale}
Cwup0a up0a vss {0.15f*passive_scale*wire_scale}
Cwdown0a down0a vss {0.15f*passive_scale*wire_scale}
Cwup0b up0b vss {0.15f*passive_scale*wire_scale}
Cwdown0b down0b vss {0.15f*passive_scale*wire_scale}
Cwup0out up0out vss {0.15f*passive_scale*wire_scale}
Cwdown0out down0out vss {0.15f*passive_scale*wire_scale}
Cwfineb1 fineb1 vss {0.15f*passive_scale*wire_scale}
Cwfineo1 fineo1 vss {0.15f*passive_scale*wire_scale}
Cwup1a up1a vss {0.15f*passive_scale*wire_scale}
Cwdown1a down1a vss {0.15f*passive_scale*wire_scale}
Cwup1b up1b vss {0.15f*passive_scale*wire_scale}
Cwdown1b down1b vss {0.15f*passive_scale*wire_scale}
Cwup1out up1out vss {0.15f*passive_scale*wire_scale}
Cwdown1out down1out vss {0.15f*passive_scale*wire_scale}
Cwfineb2 fineb2 vss {0.15f*passive_scale*wire_scale}
Cwfineo2 fineo2 vss {0.15f*passive_scale*wire_scale}
Cwup2a up2a vss {0.15f*passive_scale*wire_scale}
Cwdown2a down2a vss {0.15f*passive_scale*wire_scale}
Cwup2b up2b vss {0.15f*passive_scale*wire_scale}
Cwdown2b down2b vss {0.15f*passive_scale*wire_scale}
Cwup2out up2out vss {0.15f*passive_scale*wire_scale}
Cwdown2out down2out vss {0.15f*passive_scale*wire_scale}
Cwfineb3 fineb3 vss {0.15f*passive_scale*wire_scale}
Cwfineo3 fineo3 vss {0.15f*passive_scale*wire_scale}
Cwup3a up3a vss {0.15f*passive_scale*wire_scale}
Cwdown3a down3a vss {0.15f*passive_scale*wire_scale}
Cwup3b up3b vss {0.15f*passive_scale*wire_scale}
Cwdown3b down3b vss {0.15f*passive_scale*wire_scale}
Cwup3out up3out vss {0.15f*passive_scale*wire_scale}
Cwdown3out down3out vss {0.15f*passive_scale*wire_scale}
Cwfineb4 fineb4 vss {0.15f*passive_scale*wire_scale}
Cwfineo4 fineo4 vss {0.15f*passive_scale*wire_scale}
Cwup4a up4a vss {0.15f*passive_scale*wire_scale}
Cwdown4a down4a vss {0.15f*passive_scale*wire_scale}
Cwup4b up4b vss {0.15f*passive_scale*wire_scale}
Cwdown4b down4b vss {0.15f*passive_scale*wire_scale}
Cwup4out up4out vss {0.15f*passive_scale*wire_scale}
Cwdown4out down4out vss {0.15f*passive_scale*wire_scale}
Cwfineb5 fineb5 vss {0.15f*passive_scale*wire_scale}
Cwfineo5 fineo5 vss {0.15f*passive_scale*wire_scale}
Cwup5a up5a vss {0.15f*passive_scale*wire_scale}
Cwdown5a down5a vss {0.15f*passive_scale*wire_scale}
Cwup5b up5b vss {0.15f*passive_scale*wire_scale}
Cwdown5b down5b vss {0.15f*passive_scale*wire_scale}
Cwup5out up5out vss {0.15f*passive_scale*wire_scale}
Cwdown5out down5out vss {0.15f*passive_scale*wire_scale}
.ends dco
