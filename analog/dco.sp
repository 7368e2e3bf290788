.subckt dco vdd vss en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 out
* ring: a = nand(enable, out), b = not a, out = not b
Nap a out vdd vdd pmos_lvt l=40n nfin=320 $ 6.9 mA at vgs 0.7 (gmid_np40 tt, 21.7 uA a fin)
Naq a enable vdd vdd pmos_lvt l=40n nfin=2 $ 43 uA holds a high against the stack leakage when stopped (gmid_np40 tt)
Nan a out xa vss nmos_lvt l=40n nfin=320 $ 9.8 mA at vgs 0.7 (gmid_nn40 tt, 30.6 uA a fin)
Nae xa enable vss vss nmos_lvt l=40n nfin=640 $ twice the ring fins, so the stack costs little speed (gmid_nn40 tt)
Nbp b a vdd vdd pmos_lvt l=40n nfin=320 $ 6.9 mA (gmid_np40 tt)
Nbn b a vss vss nmos_lvt l=40n nfin=320 $ 9.8 mA (gmid_nn40 tt)
Ncp out b vdd vdd pmos_lvt l=40n nfin=320 $ 6.9 mA (gmid_np40 tt)
Ncn out b vss vss nmos_lvt l=40n nfin=320 $ 9.8 mA (gmid_nn40 tt)

* enable buffer: the stack gate is about 60 fF and couples to xa, so a stiff driver holds it
Nebp enableb en vdd vdd pmos_lvt l=20n nfin=4 $ tpd 4.6 ps into 1 fF (inverter_delay tt, 20n, nfin 4)
Nebn enableb en vss vss nmos_lvt l=20n nfin=4 $ pairs Nebp
Nenp enable enableb vdd vdd pmos_lvt l=20n nfin=32 $ 60 fF of stack gate; tpd 17.7 ps into 20 fF at nfin 16 (inverter_delay tt, 20n)
Nenn enable enableb vss vss nmos_lvt l=20n nfin=32 $ pairs Nenp

* fixed load, which with the switches off sets the fastest band
Cfa a vss {60f*passive_scale}
Cfb b vss {60f*passive_scale}
Cfc out vss {60f*passive_scale}

* band bank: each switch is the capacitor. Its source floats when the band bit is high, so
* only the drain side loads the ring; the resistor gives the floating plate a dc level.
Nsa0 a band0 pa0 vdd pmos_lvt l=20n nfin=778 $ 46 fF on at 59.4 aF a fin (gmid_np20 tt)
Rsa0 pa0 a {1meg*passive_scale}
Nsa1 a band1 pa1 vdd pmos_lvt l=20n nfin=1556 $ 92 fF on at 59.4 aF a fin (gmid_np20 tt)
Rsa1 pa1 a {1meg*passive_scale}
Nsa2 a band2 pa2 vdd pmos_lvt l=20n nfin=3112 $ 185 fF on at 59.4 aF a fin (gmid_np20 tt)
Rsa2 pa2 a {1meg*passive_scale}
Nsa3 a band3 pa3 vdd pmos_lvt l=20n nfin=6224 $ 370 fF on at 59.4 aF a fin (gmid_np20 tt)
Rsa3 pa3 a {1meg*passive_scale}
Nsa4 a band4 pa4 vdd pmos_lvt l=20n nfin=12448 $ 739 fF on at 59.4 aF a fin (gmid_np20 tt)
Rsa4 pa4 a {1meg*passive_scale}
Nsb0 b band0 pb0 vdd pmos_lvt l=20n nfin=778 $ 46 fF on at 59.4 aF a fin (gmid_np20 tt)
Rsb0 pb0 b {1meg*passive_scale}
Nsb1 b band1 pb1 vdd pmos_lvt l=20n nfin=1556 $ 92 fF on at 59.4 aF a fin (gmid_np20 tt)
Rsb1 pb1 b {1meg*passive_scale}
Nsb2 b band2 pb2 vdd pmos_lvt l=20n nfin=3112 $ 185 fF on at 59.4 aF a fin (gmid_np20 tt)
Rsb2 pb2 b {1meg*passive_scale}
Nsb3 b band3 pb3 vdd pmos_lvt l=20n nfin=6224 $ 370 fF on at 59.4 aF a fin (gmid_np20 tt)
Rsb3 pb3 b {1meg*passive_scale}
Nsb4 b band4 pb4 vdd pmos_lvt l=20n nfin=12448 $ 739 fF on at 59.4 aF a fin (gmid_np20 tt)
Rsb4 pb4 b {1meg*passive_scale}
Nsc0 out band0 pc0 vdd pmos_lvt l=20n nfin=778 $ 46 fF on at 59.4 aF a fin (gmid_np20 tt)
Rsc0 pc0 out {1meg*passive_scale}
Nsc1 out band1 pc1 vdd pmos_lvt l=20n nfin=1556 $ 92 fF on at 59.4 aF a fin (gmid_np20 tt)
Rsc1 pc1 out {1meg*passive_scale}
Nsc2 out band2 pc2 vdd pmos_lvt l=20n nfin=3112 $ 185 fF on at 59.4 aF a fin (gmid_np20 tt)
Rsc2 pc2 out {1meg*passive_scale}
Nsc3 out band3 pc3 vdd pmos_lvt l=20n nfin=6224 $ 370 fF on at 59.4 aF a fin (gmid_np20 tt)
Rsc3 pc3 out {1meg*passive_scale}
Nsc4 out band4 pc4 vdd pmos_lvt l=20n nfin=12448 $ 739 fF on at 59.4 aF a fin (gmid_np20 tt)
Rsc4 pc4 out {1meg*passive_scale}

* fine array: binary enables from the rails into a shared input pair
Nfp0 xp fineb0 vdd vdd pmos_lvt l=20n nfin=2 $ 60 uA (gmid_np20 tt)
Nfn0 xn fine0 vss vss nmos_lvt l=20n nfin=2 $ 75 uA (gmid_nn20 tt)
Nfp1 xp fineb1 vdd vdd pmos_lvt l=20n nfin=4 $ 121 uA (gmid_np20 tt)
Nfn1 xn fine1 vss vss nmos_lvt l=20n nfin=4 $ 151 uA (gmid_nn20 tt)
Nfp2 xp fineb2 vdd vdd pmos_lvt l=20n nfin=8 $ 241 uA (gmid_np20 tt)
Nfn2 xn fine2 vss vss nmos_lvt l=20n nfin=8 $ 302 uA (gmid_nn20 tt)
Nfp3 xp fineb3 vdd vdd pmos_lvt l=20n nfin=16 $ 483 uA (gmid_np20 tt)
Nfn3 xn fine3 vss vss nmos_lvt l=20n nfin=16 $ 604 uA (gmid_nn20 tt)
Nfp4 xp fineb4 vdd vdd pmos_lvt l=20n nfin=32 $ 966 uA (gmid_np20 tt)
Nfn4 xn fine4 vss vss nmos_lvt l=20n nfin=32 $ 1207 uA (gmid_nn20 tt)
Nfp5 xp fineb5 vdd vdd pmos_lvt l=20n nfin=64 $ 1932 uA (gmid_np20 tt)
Nfn5 xn fine5 vss vss nmos_lvt l=20n nfin=64 $ 2415 uA (gmid_nn20 tt)
Nfip b a xp vdd pmos_lvt l=40n nfin=768 $ 16.7 mA (gmid_np40 tt), carries every enabled bit
Nfin b a xn vss nmos_lvt l=40n nfin=768 $ 23.5 mA (gmid_nn40 tt)

* pmos enables, each driven in proportion to its gate so that no bit sags more than another
Nip0 fineb0 fine0 vdd vdd pmos_lvt l=20n nfin=1 $ 0.12 fF of gate (gmid_np20 tt, 59.4 aF a fin)
Nin0 fineb0 fine0 vss vss nmos_lvt l=20n nfin=1 $ pairs Nip0
Nip1 fineb1 fine1 vdd vdd pmos_lvt l=20n nfin=1 $ 0.24 fF of gate (gmid_np20 tt, 59.4 aF a fin)
Nin1 fineb1 fine1 vss vss nmos_lvt l=20n nfin=1 $ pairs Nip1
Nip2 fineb2 fine2 vdd vdd pmos_lvt l=20n nfin=2 $ 0.48 fF of gate (gmid_np20 tt, 59.4 aF a fin)
Nin2 fineb2 fine2 vss vss nmos_lvt l=20n nfin=2 $ pairs Nip2
Nip3 fineb3 fine3 vdd vdd pmos_lvt l=20n nfin=4 $ 0.95 fF of gate (gmid_np20 tt, 59.4 aF a fin)
Nin3 fineb3 fine3 vss vss nmos_lvt l=20n nfin=4 $ pairs Nip3
Nip4 fineb4 fine4 vdd vdd pmos_lvt l=20n nfin=8 $ 1.90 fF of gate (gmid_np20 tt, 59.4 aF a fin)
Nin4 fineb4 fine4 vss vss nmos_lvt l=20n nfin=8 $ pairs Nip4
Nip5 fineb5 fine5 vdd vdd pmos_lvt l=20n nfin=16 $ 3.80 fF of gate (gmid_np20 tt, 59.4 aF a fin)
Nin5 fineb5 fine5 vss vss nmos_lvt l=20n nfin=16 $ pairs Nip5

* wire load
Cwa a vss {0.15f*passive_scale*wire_scale}
Cwb b vss {0.15f*passive_scale*wire_scale}
Cwout out vss {0.15f*passive_scale*wire_scale}
Cwxa xa vss {0.15f*passive_scale*wire_scale}
Cwxp xp vss {0.15f*passive_scale*wire_scale}
Cwxn xn vss {0.15f*passive_scale*wire_scale}
Cwenable enable vss {0.15f*passive_scale*wire_scale}
Cwenableb enableb vss {0.15f*passive_scale*wire_scale}
Cwfineb0 fineb0 vss {0.15f*passive_scale*wire_scale}
Cwfineb1 fineb1 vss {0.15f*passive_scale*wire_scale}
Cwfineb2 fineb2 vss {0.15f*passive_scale*wire_scale}
Cwfineb3 fineb3 vss {0.15f*passive_scale*wire_scale}
Cwfineb4 fineb4 vss {0.15f*passive_scale*wire_scale}
Cwfineb5 fineb5 vss {0.15f*passive_scale*wire_scale}
Cwpa0 pa0 vss {0.15f*passive_scale*wire_scale}
Cwpa1 pa1 vss {0.15f*passive_scale*wire_scale}
Cwpa2 pa2 vss {0.15f*passive_scale*wire_scale}
Cwpa3 pa3 vss {0.15f*passive_scale*wire_scale}
Cwpa4 pa4 vss {0.15f*passive_scale*wire_scale}
Cwpb0 pb0 vss {0.15f*passive_scale*wire_scale}
Cwpb1 pb1 vss {0.15f*passive_scale*wire_scale}
Cwpb2 pb2 vss {0.15f*passive_scale*wire_scale}
Cwpb3 pb3 vss {0.15f*passive_scale*wire_scale}
Cwpb4 pb4 vss {0.15f*passive_scale*wire_scale}
Cwpc0 pc0 vss {0.15f*passive_scale*wire_scale}
Cwpc1 pc1 vss {0.15f*passive_scale*wire_scale}
Cwpc2 pc2 vss {0.15f*passive_scale*wire_scale}
Cwpc3 pc3 vss {0.15f*passive_scale*wire_scale}
Cwpc4 pc4 vss {0.15f*passive_scale*wire_scale}
.ends dco
