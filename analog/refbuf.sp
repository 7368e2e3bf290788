.subckt refbuf vdd vss in out
Np1 mid in vdd vdd pmos_lvt l=20n nfin=4 $ fanout 3.5 into the output stage
Nn1 mid in vss vss nmos_lvt l=20n nfin=4 $ pairs Np1
Np2 out mid vdd vdd pmos_lvt l=20n nfin=14 $ trise 15.8 ps into 5 fF at nfin 8 (inverter_delay ss, 20n); 7 fF with the tdc's ref load
Nn2 out mid vss vss nmos_lvt l=20n nfin=14 $ tfall 12.5 ps into 5 fF at nfin 8 (inverter_delay ss, 20n)
Cwmid mid vss {0.15f*passive_scale*wire_scale}
Cwout out vss {0.15f*passive_scale*wire_scale}
.ends refbuf
