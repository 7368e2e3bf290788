.subckt dco_buffer vdd vss in out div
Nip mid in vdd vdd pmos_lvt l=20n nfin=4 $ 0.5 fF on the ring node; trise 8.3 ps into 2 fF (inverter_delay tt, 20n, nfin 4)
Nin mid in vss vss nmos_lvt l=20n nfin=4 $ tfall 6.8 ps into 2 fF (inverter_delay tt, 20n, nfin 4)
Nop out mid vdd vdd pmos_lvt l=20n nfin=16 $ trise 11.6 ps into 10 fF (inverter_delay tt, 20n, nfin 16)
Non out mid vss vss nmos_lvt l=20n nfin=16 $ tfall 10.4 ps into 10 fF (inverter_delay tt, 20n, nfin 16)
Ndp div mid vdd vdd pmos_lvt l=20n nfin=4 $ trise 8.3 ps into 2 fF (inverter_delay tt, 20n, nfin 4)
Ndn div mid vss vss nmos_lvt l=20n nfin=4 $ tfall 6.8 ps into 2 fF (inverter_delay tt, 20n, nfin 4)
Cwmid mid vss {0.15f*passive_scale*wire_scale}
Cwout out vss {0.15f*passive_scale*wire_scale}
Cwdiv div vss {0.15f*passive_scale*wire_scale}
.ends dco_buffer
