.subckt dco vdd vss en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 out
* ring: a = nand(enable, out), b = not a, out = not b
Nap a out vdd vdd pmos_lvt l=40n nfin=393 $ 8.5 mA at vgs 0.7 (gmid_np40 tt, 21.7 uA a fin); with 63 fins of fine drive a stage it sets the 11 % fine range
Naq a enable vdd vdd pmos_lvt l=40n nfin=2 $ 43 uA holds a high against the stack leakage when stopped (gmid_np40 tt)
Nan a out xa vss nmos_lvt l=40n nfin=393 $ 12.0 mA at vgs 0.7 (gmid_nn40 tt, 30.6 uA a fin)
Nae xa enable vss vss nmos_lvt l=40n nfin=786 $ twice the ring fins, so the stack costs little speed (gmid_nn40 tt)
Nbp b a vdd vdd pmos_lvt l=40n nfin=393 $ 8.5 mA (gmid_np40 tt)
Nbn b a vss vss nmos_lvt l=40n nfin=393 $ 12.0 mA (gmid_nn40 tt)
Ncp out b vdd vdd pmos_lvt l=40n nfin=393 $ 8.5 mA (gmid_np40 tt)
Ncn out b vss vss nmos_lvt l=40n nfin=393 $ 12.0 mA (gmid_nn40 tt)

* enable buffer: the stack and footer gates are about 250 fF and couple to the ring, so a stiff driver holds them
Nebp enableb en vdd vdd pmos_lvt l=20n nfin=4 $ tpd 14 ps into 5 fF (inverter_delay tt, 20n, nfin 4)
Nebn enableb en vss vss nmos_lvt l=20n nfin=4 $ pairs Nebp
Nenp enable enableb vdd vdd pmos_lvt l=20n nfin=64 $ 250 fF of stack and footer gate; tpd 17.7 ps into 20 fF at nfin 16 (inverter_delay tt, 20n)
Nenn enable enableb vss vss nmos_lvt l=20n nfin=64 $ pairs Nenp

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

* band drivers: a band line couples to the ring through its switches, and a weak driver lets
* it drift for nanoseconds after a change, so the three wide lines have three-stage drivers
Nbp00 switch0 band0 vdd vdd pmos_lvt l=20n nfin=12 $ 1.43 fF of input (gmid_nn20, gmid_np20 tt); drives 168 fF of switch gate
Nbn00 switch0 band0 vss vss nmos_lvt l=20n nfin=12 $ pairs Nbp00
Nbp10 switch1 band1 vdd vdd pmos_lvt l=20n nfin=12 $ 1.43 fF of input (gmid_nn20, gmid_np20 tt); drives 335 fF of switch gate
Nbn10 switch1 band1 vss vss nmos_lvt l=20n nfin=12 $ pairs Nbp10
Nbp20 switch2 band2 vdd vdd pmos_lvt l=20n nfin=12 $ 1.43 fF of input (gmid_nn20, gmid_np20 tt); drives 671 fF of switch gate
Nbn20 switch2 band2 vss vss nmos_lvt l=20n nfin=12 $ pairs Nbp20
Nbp30 band3_b band3 vdd vdd pmos_lvt l=20n nfin=4 $ 0.48 fF of input (gmid_nn20, gmid_np20 tt); first of three
Nbn30 band3_b band3 vss vss nmos_lvt l=20n nfin=4 $ pairs Nbp30
Nbp31 band3_c band3_b vdd vdd pmos_lvt l=20n nfin=12 $ fanout 3
Nbn31 band3_c band3_b vss vss nmos_lvt l=20n nfin=12 $ pairs Nbp31
Nbp32 switch3 band3_c vdd vdd pmos_lvt l=20n nfin=32 $ drives 1341 fF of switch gate, about 42 fF a fin
Nbn32 switch3 band3_c vss vss nmos_lvt l=20n nfin=32 $ pairs Nbp32
Nbp40 band4_b band4 vdd vdd pmos_lvt l=20n nfin=4 $ 0.48 fF of input (gmid_nn20, gmid_np20 tt); first of three
Nbn40 band4_b band4 vss vss nmos_lvt l=20n nfin=4 $ pairs Nbp40
Nbp41 band4_c band4_b vdd vdd pmos_lvt l=20n nfin=16 $ fanout 4
Nbn41 band4_c band4_b vss vss nmos_lvt l=20n nfin=16 $ pairs Nbp41
Nbp42 switch4 band4_c vdd vdd pmos_lvt l=20n nfin=64 $ drives 2683 fF of switch gate, about 42 fF a fin
Nbn42 switch4 band4_c vss vss nmos_lvt l=20n nfin=64 $ pairs Nbp42

* fine array: six binary weights of tri-state drivers, every weight on all three stages so that the
* frequency is linear in the added drive. Each weight has its own input pairs behind a wide enable
* pair at the rails, and one fin a stage is the LSB.
Nfe vf enable vss vss nmos_lvt l=20n nfin=3000 $ cuts the fine pull-downs when stopped; 180 fF of gate at 60.1 aF a fin (gmid_nn20 tt), wide so its drop stays small
* weight 1
Nip0 fineb0 fine0 vdd vdd pmos_lvt l=20n nfin=6 $ 0.71 fF of input (gmid_nn20, gmid_np20 tt)
Nin0 fineb0 fine0 vss vss nmos_lvt l=20n nfin=6 $ pairs Nip0
Nop0 fineo0 fineb0 vdd vdd pmos_lvt l=20n nfin=4 $ drives 1.0 fF of enable gate
Non0 fineo0 fineb0 vss vss nmos_lvt l=20n nfin=4 $ pairs Nop0
Npe0 up0 fineb0 vdd vdd pmos_lvt l=20n nfin=16 $ 16 fins a fin of one stage, so the drop and its offset stay small
Nne0 down0 fineo0 vf vss nmos_lvt l=20n nfin=16 $ pairs Npe0
Nv0a fineo0 a fineo0 vss nmos_lvt l=20n nfin=19 $ loads the ring while its weight is off, 19 fins an LSB, which evens the fine range over the bands (development runs)
Nfp0a0 a out up0 vdd pmos_lvt l=40n nfin=1 $ one fin a stage an LSB
Nfn0a0 a out down0 vss nmos_lvt l=40n nfin=1 $ one fin a stage an LSB
Nfp0b0 b a up0 vdd pmos_lvt l=40n nfin=1 $ one fin a stage an LSB
Nfn0b0 b a down0 vss nmos_lvt l=40n nfin=1 $ one fin a stage an LSB
Nfp0out0 out b up0 vdd pmos_lvt l=40n nfin=1 $ one fin a stage an LSB
Nfn0out0 out b down0 vss nmos_lvt l=40n nfin=1 $ one fin a stage an LSB
* weight 2
Nip1 fineb1 fine1 vdd vdd pmos_lvt l=20n nfin=6 $ 0.71 fF of input (gmid_nn20, gmid_np20 tt)
Nin1 fineb1 fine1 vss vss nmos_lvt l=20n nfin=6 $ pairs Nip1
Nop1 fineo1 fineb1 vdd vdd pmos_lvt l=20n nfin=4 $ drives 1.9 fF of enable gate
Non1 fineo1 fineb1 vss vss nmos_lvt l=20n nfin=4 $ pairs Nop1
Npe1 up1 fineb1 vdd vdd pmos_lvt l=20n nfin=32 $ 16 fins a fin of one stage, so the drop and its offset stay small
Nne1 down1 fineo1 vf vss nmos_lvt l=20n nfin=32 $ pairs Npe1
Nv1b fineo1 b fineo1 vss nmos_lvt l=20n nfin=38 $ loads the ring while its weight is off, 19 fins an LSB, which evens the fine range over the bands (development runs)
Nfp1a0 a out up1 vdd pmos_lvt l=40n nfin=2 $ one fin a stage an LSB
Nfn1a0 a out down1 vss nmos_lvt l=40n nfin=2 $ one fin a stage an LSB
Nfp1b0 b a up1 vdd pmos_lvt l=40n nfin=2 $ one fin a stage an LSB
Nfn1b0 b a down1 vss nmos_lvt l=40n nfin=2 $ one fin a stage an LSB
Nfp1out0 out b up1 vdd pmos_lvt l=40n nfin=2 $ one fin a stage an LSB
Nfn1out0 out b down1 vss nmos_lvt l=40n nfin=2 $ one fin a stage an LSB
* weight 4
Nip2 fineb2 fine2 vdd vdd pmos_lvt l=20n nfin=6 $ 0.71 fF of input (gmid_nn20, gmid_np20 tt)
Nin2 fineb2 fine2 vss vss nmos_lvt l=20n nfin=6 $ pairs Nip2
Nop2 fineo2 fineb2 vdd vdd pmos_lvt l=20n nfin=4 $ drives 3.8 fF of enable gate
Non2 fineo2 fineb2 vss vss nmos_lvt l=20n nfin=4 $ pairs Nop2
Npe2 up2 fineb2 vdd vdd pmos_lvt l=20n nfin=64 $ 16 fins a fin of one stage, so the drop and its offset stay small
Nne2 down2 fineo2 vf vss nmos_lvt l=20n nfin=64 $ pairs Npe2
Nv2out fineo2 out fineo2 vss nmos_lvt l=20n nfin=76 $ loads the ring while its weight is off, 19 fins an LSB, which evens the fine range over the bands (development runs)
Nfp2a0 a out up2 vdd pmos_lvt l=40n nfin=4 $ one fin a stage an LSB
Nfn2a0 a out down2 vss nmos_lvt l=40n nfin=4 $ one fin a stage an LSB
Nfp2b0 b a up2 vdd pmos_lvt l=40n nfin=4 $ one fin a stage an LSB
Nfn2b0 b a down2 vss nmos_lvt l=40n nfin=4 $ one fin a stage an LSB
Nfp2out0 out b up2 vdd pmos_lvt l=40n nfin=4 $ one fin a stage an LSB
Nfn2out0 out b down2 vss nmos_lvt l=40n nfin=4 $ one fin a stage an LSB
* weight 8
Nip3 fineb3 fine3 vdd vdd pmos_lvt l=20n nfin=6 $ 0.71 fF of input (gmid_nn20, gmid_np20 tt)
Nin3 fineb3 fine3 vss vss nmos_lvt l=20n nfin=6 $ pairs Nip3
Nop3 fineo3 fineb3 vdd vdd pmos_lvt l=20n nfin=8 $ drives 7.7 fF of enable gate
Non3 fineo3 fineb3 vss vss nmos_lvt l=20n nfin=8 $ pairs Nop3
Npe3 up3 fineb3 vdd vdd pmos_lvt l=20n nfin=128 $ 16 fins a fin of one stage, so the drop and its offset stay small
Nne3 down3 fineo3 vf vss nmos_lvt l=20n nfin=128 $ pairs Npe3
Nv3a fineo3 a fineo3 vss nmos_lvt l=20n nfin=152 $ loads the ring while its weight is off, 19 fins an LSB, which evens the fine range over the bands (development runs)
Nfp3a0 a out up3 vdd pmos_lvt l=40n nfin=8 $ eight-fin unit, repeated for matching
Nfn3a0 a out down3 vss nmos_lvt l=40n nfin=8 $ eight-fin unit, repeated for matching
Nfp3b0 b a up3 vdd pmos_lvt l=40n nfin=8 $ eight-fin unit, repeated for matching
Nfn3b0 b a down3 vss nmos_lvt l=40n nfin=8 $ eight-fin unit, repeated for matching
Nfp3out0 out b up3 vdd pmos_lvt l=40n nfin=8 $ eight-fin unit, repeated for matching
Nfn3out0 out b down3 vss nmos_lvt l=40n nfin=8 $ eight-fin unit, repeated for matching
* weight 16
Nip4 fineb4 fine4 vdd vdd pmos_lvt l=20n nfin=6 $ 0.71 fF of input (gmid_nn20, gmid_np20 tt)
Nin4 fineb4 fine4 vss vss nmos_lvt l=20n nfin=6 $ pairs Nip4
Nop4 fineo4 fineb4 vdd vdd pmos_lvt l=20n nfin=16 $ drives 15.4 fF of enable gate
Non4 fineo4 fineb4 vss vss nmos_lvt l=20n nfin=16 $ pairs Nop4
Npe4 up4 fineb4 vdd vdd pmos_lvt l=20n nfin=256 $ 16 fins a fin of one stage, so the drop and its offset stay small
Nne4 down4 fineo4 vf vss nmos_lvt l=20n nfin=256 $ pairs Npe4
Nv4b fineo4 b fineo4 vss nmos_lvt l=20n nfin=304 $ loads the ring while its weight is off, 19 fins an LSB, which evens the fine range over the bands (development runs)
Nfp4a0 a out up4 vdd pmos_lvt l=40n nfin=8 $ eight-fin unit, repeated for matching
Nfn4a0 a out down4 vss nmos_lvt l=40n nfin=8 $ eight-fin unit, repeated for matching
Nfp4a1 a out up4 vdd pmos_lvt l=40n nfin=8 $ eight-fin unit, repeated for matching
Nfn4a1 a out down4 vss nmos_lvt l=40n nfin=8 $ eight-fin unit, repeated for matching
Nfp4b0 b a up4 vdd pmos_lvt l=40n nfin=8 $ eight-fin unit, repeated for matching
Nfn4b0 b a down4 vss nmos_lvt l=40n nfin=8 $ eight-fin unit, repeated for matching
Nfp4b1 b a up4 vdd pmos_lvt l=40n nfin=8 $ eight-fin unit, repeated for matching
Nfn4b1 b a down4 vss nmos_lvt l=40n nfin=8 $ eight-fin unit, repeated for matching
Nfp4out0 out b up4 vdd pmos_lvt l=40n nfin=8 $ eight-fin unit, repeated for matching
Nfn4out0 out b down4 vss nmos_lvt l=40n nfin=8 $ eight-fin unit, repeated for matching
Nfp4out1 out b up4 vdd pmos_lvt l=40n nfin=8 $ eight-fin unit, repeated for matching
Nfn4out1 out b down4 vss nmos_lvt l=40n nfin=8 $ eight-fin unit, repeated for matching
* weight 32
Nip5 fineb5 fine5 vdd vdd pmos_lvt l=20n nfin=6 $ 0.71 fF of input (gmid_nn20, gmid_np20 tt)
Nin5 fineb5 fine5 vss vss nmos_lvt l=20n nfin=6 $ pairs Nip5
Nop5 fineo5 fineb5 vdd vdd pmos_lvt l=20n nfin=32 $ drives 30.8 fF of enable gate
Non5 fineo5 fineb5 vss vss nmos_lvt l=20n nfin=32 $ pairs Nop5
Npe5 up5 fineb5 vdd vdd pmos_lvt l=20n nfin=512 $ 16 fins a fin of one stage, so the drop and its offset stay small
Nne5 down5 fineo5 vf vss nmos_lvt l=20n nfin=512 $ pairs Npe5
Nv5a fineo5 a fineo5 vss nmos_lvt l=20n nfin=203 $ loads the ring while its weight is off, 19 fins an LSB, which evens the fine range over the bands (development runs)
Nv5b fineo5 b fineo5 vss nmos_lvt l=20n nfin=203 $ loads the ring while its weight is off, 19 fins an LSB, which evens the fine range over the bands (development runs)
Nv5out fineo5 out fineo5 vss nmos_lvt l=20n nfin=203 $ loads the ring while its weight is off, 19 fins an LSB, which evens the fine range over the bands (development runs)
Nfp5a0 a out up5 vdd pmos_lvt l=40n nfin=8 $ eight-fin unit, repeated for matching
Nfn5a0 a out down5 vss nmos_lvt l=40n nfin=8 $ eight-fin unit, repeated for matching
Nfp5a1 a out up5 vdd pmos_lvt l=40n nfin=8 $ eight-fin unit, repeated for matching
Nfn5a1 a out down5 vss nmos_lvt l=40n nfin=8 $ eight-fin unit, repeated for matching
Nfp5a2 a out up5 vdd pmos_lvt l=40n nfin=8 $ eight-fin unit, repeated for matching
Nfn5a2 a out down5 vss nmos_lvt l=40n nfin=8 $ eight-fin unit, repeated for matching
Nfp5a3 a out up5 vdd pmos_lvt l=40n nfin=8 $ eight-fin unit, repeated for matching
Nfn5a3 a out down5 vss nmos_lvt l=40n nfin=8 $ eight-fin unit, repeated for matching
Nfp5b0 b a up5 vdd pmos_lvt l=40n nfin=8 $ eight-fin unit, repeated for matching
Nfn5b0 b a down5 vss nmos_lvt l=40n nfin=8 $ eight-fin unit, repeated for matching
Nfp5b1 b a up5 vdd pmos_lvt l=40n nfin=8 $ eight-fin unit, repeated for matching
Nfn5b1 b a down5 vss nmos_lvt l=40n nfin=8 $ eight-fin unit, repeated for matching
Nfp5b2 b a up5 vdd pmos_lvt l=40n nfin=8 $ eight-fin unit, repeated for matching
Nfn5b2 b a down5 vss nmos_lvt l=40n nfin=8 $ eight-fin unit, repeated for matching
Nfp5b3 b a up5 vdd pmos_lvt l=40n nfin=8 $ eight-fin unit, repeated for matching
Nfn5b3 b a down5 vss nmos_lvt l=40n nfin=8 $ eight-fin unit, repeated for matching
Nfp5out0 out b up5 vdd pmos_lvt l=40n nfin=8 $ eight-fin unit, repeated for matching
Nfn5out0 out b down5 vss nmos_lvt l=40n nfin=8 $ eight-fin unit, repeated for matching
Nfp5out1 out b up5 vdd pmos_lvt l=40n nfin=8 $ eight-fin unit, repeated for matching
Nfn5out1 out b down5 vss nmos_lvt l=40n nfin=8 $ eight-fin unit, repeated for matching
Nfp5out2 out b up5 vdd pmos_lvt l=40n nfin=8 $ eight-fin unit, repeated for matching
Nfn5out2 out b down5 vss nmos_lvt l=40n nfin=8 $ eight-fin unit, repeated for matching
Nfp5out3 out b up5 vdd pmos_lvt l=40n nfin=8 $ eight-fin unit, repeated for matching
Nfn5out3 out b down5 vss nmos_lvt l=40n nfin=8 $ eight-fin unit, repeated for matching

* wire load
Cwa a vss {0.15f*passive_scale*wire_scale}
Cwb b vss {0.15f*passive_scale*wire_scale}
Cwout out vss {0.15f*passive_scale*wire_scale}
Cwxa xa vss {0.15f*passive_scale*wire_scale}
Cwenable enable vss {0.15f*passive_scale*wire_scale}
Cwenableb enableb vss {0.15f*passive_scale*wire_scale}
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
Cwswitch0 switch0 vss {0.15f*passive_scale*wire_scale}
Cwswitch1 switch1 vss {0.15f*passive_scale*wire_scale}
Cwswitch2 switch2 vss {0.15f*passive_scale*wire_scale}
Cwband3_b band3_b vss {0.15f*passive_scale*wire_scale}
Cwband3_c band3_c vss {0.15f*passive_scale*wire_scale}
Cwswitch3 switch3 vss {0.15f*passive_scale*wire_scale}
Cwband4_b band4_b vss {0.15f*passive_scale*wire_scale}
Cwband4_c band4_c vss {0.15f*passive_scale*wire_scale}
Cwswitch4 switch4 vss {0.15f*passive_scale*wire_scale}
Cwvf vf vss {0.15f*passive_scale*wire_scale}
Cwfineb0 fineb0 vss {0.15f*passive_scale*wire_scale}
Cwfineo0 fineo0 vss {0.15f*passive_scale*wire_scale}
Cwup0 up0 vss {0.15f*passive_scale*wire_scale}
Cwdown0 down0 vss {0.15f*passive_scale*wire_scale}
Cwfineb1 fineb1 vss {0.15f*passive_scale*wire_scale}
Cwfineo1 fineo1 vss {0.15f*passive_scale*wire_scale}
Cwup1 up1 vss {0.15f*passive_scale*wire_scale}
Cwdown1 down1 vss {0.15f*passive_scale*wire_scale}
Cwfineb2 fineb2 vss {0.15f*passive_scale*wire_scale}
Cwfineo2 fineo2 vss {0.15f*passive_scale*wire_scale}
Cwup2 up2 vss {0.15f*passive_scale*wire_scale}
Cwdown2 down2 vss {0.15f*passive_scale*wire_scale}
Cwfineb3 fineb3 vss {0.15f*passive_scale*wire_scale}
Cwfineo3 fineo3 vss {0.15f*passive_scale*wire_scale}
Cwup3 up3 vss {0.15f*passive_scale*wire_scale}
Cwdown3 down3 vss {0.15f*passive_scale*wire_scale}
Cwfineb4 fineb4 vss {0.15f*passive_scale*wire_scale}
Cwfineo4 fineo4 vss {0.15f*passive_scale*wire_scale}
Cwup4 up4 vss {0.15f*passive_scale*wire_scale}
Cwdown4 down4 vss {0.15f*passive_scale*wire_scale}
Cwfineb5 fineb5 vss {0.15f*passive_scale*wire_scale}
Cwfineo5 fineo5 vss {0.15f*passive_scale*wire_scale}
Cwup5 up5 vss {0.15f*passive_scale*wire_scale}
Cwdown5 down5 vss {0.15f*passive_scale*wire_scale}
.ends dco
