* E-TSPC 4/5 dual-modulus prescaler

.subckt prescaler45 vdd vss clk mc out
Xf1 vdd vss clk a1 q1 q1b prescaler45_flop
Xf2 vdd vss clk a2 q2 q2b prescaler45_flop
Xf3 vdd vss clk a3 q3 q3b prescaler45_flop

* q1 <= nor(q2, q3)
Nd1a a1 q2 vss vss nmos_lvt l=20n nfin=2 $ 75 uA against the 30 uA precharge, a1 at 0.11 V (gmid_nn20 tt, 37.7 uA a fin)
Nd1b a1 q3 vss vss nmos_lvt l=20n nfin=2 $ as Nd1a

* q2 <= q1
Nd2 a2 q1b vss vss nmos_lvt l=20n nfin=2 $ as Nd1a

* q3 <= q2 and mc, with mc sampled three input cycles after out rises
Nd3a a3 q2b vss vss nmos_lvt l=20n nfin=2 $ as Nd1a
Nd3b a3 mcb vss vss nmos_lvt l=20n nfin=2 $ as Nd1a

* modulus control
Nmcp mcb mc vdd vdd pmos_lvt l=20n nfin=1 $ mc settles in three input cycles, tpd 6.3 ps into 0.5 fF (inverter_delay tt, 20n, nfin 1)
Nmcn mcb mc vss vss nmos_lvt l=20n nfin=1 $ pairs Nmcp

* output buffer
Noutp out q1b vdd vdd pmos_lvt l=20n nfin=2 $ counters' clock, tplh 6.9 ps into 1 fF (inverter_delay tt, 20n, nfin 2)
Noutn out q1b vss vss nmos_lvt l=20n nfin=2 $ tphl 6.2 ps into 1 fF (inverter_delay tt, 20n, nfin 2)

Cwa1 a1 vss {0.15f*passive_scale*wire_scale}
Cwa2 a2 vss {0.15f*passive_scale*wire_scale}
Cwa3 a3 vss {0.15f*passive_scale*wire_scale}
Cwq1 q1 vss {0.15f*passive_scale*wire_scale}
Cwq2 q2 vss {0.15f*passive_scale*wire_scale}
Cwq3 q3 vss {0.15f*passive_scale*wire_scale}
Cwq1b q1b vss {0.15f*passive_scale*wire_scale}
Cwq2b q2b vss {0.15f*passive_scale*wire_scale}
Cwq3b q3b vss {0.15f*passive_scale*wire_scale}
Cwmcb mcb vss {0.15f*passive_scale*wire_scale}
Cwout out vss {0.15f*passive_scale*wire_scale}
.ends

* One E-TSPC flip-flop, q <= a at the rising clock edge. The input stage is
* ratioed: its precharge device fights the caller's pull-down network while clk
* is low, which removes the clocked stack from the input stage.
.subckt prescaler45_flop vdd vss clk a q qb
* ratioed input stage
Npa a clk vdd vdd pmos_lvt l=20n nfin=1 $ 30 uA, two fifths of a 2-fin pull-down (gmid_np20 tt, 30.2 uA a fin)

* precharged stage
Npc c clk vdd vdd pmos_lvt l=20n nfin=1 $ tplh 6.7 ps into 0.5 fF (inverter_delay tt, 20n, nfin 1)
Nnc1 c a m vss nmos_lvt l=20n nfin=4 $ c must fall before the output stage pulls q down, tphl 3.2 ps into 0.5 fF (inverter_delay tt, 20n, nfin 4)
Nnc2 m clk vss vss nmos_lvt l=20n nfin=4 $ as Nnc1

* output latch, pulled down weakly so that a high q dips little while c falls
Npq q c vdd vdd pmos_lvt l=20n nfin=2 $ tplh 4.3 ps into 0.5 fF (inverter_delay tt, 20n, nfin 2)
Nnq1 q clk k vss nmos_lvt l=20n nfin=1 $ tphl 6.0 ps into 0.5 fF (inverter_delay tt, 20n, nfin 1)
Nnq2 k c vss vss nmos_lvt l=20n nfin=1 $ as Nnq1

Npi qb q vdd vdd pmos_lvt l=20n nfin=1 $ tpd 6.3 ps into 0.5 fF (inverter_delay tt, 20n, nfin 1)
Nni qb q vss vss nmos_lvt l=20n nfin=1 $ pairs Npi

* Keepers. Each node floats for half an input period, 385 ps in the slowest band
* at ss. Every keeper is enabled only by a signal that is already settled when
* it engages, so none fights an evaluation: a is held low through its own
* inverter, c high only while a is low, c low through k (high only after c has
* fallen), and q through qb during the precharge.
Nia ab a vdd vdd pmos_lvt l=20n nfin=1 $ tpd 6.3 ps into 0.5 fF (inverter_delay tt, 20n, nfin 1)
Nib ab a vss vss nmos_lvt l=20n nfin=1 $ pairs Nia
Nka a ab m vss nmos_lvt l=40n nfin=1 $ 22 uA held against 3.4 nA of leakage (gmid_nn40 ss, 21.8 uA at 0.7 V, 3.4 nA at 0.05 V)
Nkc1 c q kc vdd pmos_lvt l=40n nfin=1 $ 14 uA against 9 nA (gmid_np40 ss)
Nkc2 kc a vdd vdd pmos_lvt l=40n nfin=1 $ as Nkc1
Nkc3 c k vss vss nmos_lvt l=40n nfin=1 $ k reaches only vdd minus a threshold, ample against 3.4 nA (gmid_nn40 ss)
Nkq1 q qb kq vdd pmos_lvt l=40n nfin=1 $ as Nkc1
Nkq2 kq clk vdd vdd pmos_lvt l=40n nfin=1 $ as Nkc1
Nkq3 q qb k vss nmos_lvt l=40n nfin=1 $ as Nka

Cwc c vss {0.15f*passive_scale*wire_scale}
Cwm m vss {0.15f*passive_scale*wire_scale}
Cwk k vss {0.15f*passive_scale*wire_scale}
Cwab ab vss {0.15f*passive_scale*wire_scale}
Cwkc kc vss {0.15f*passive_scale*wire_scale}
Cwkq kq vss {0.15f*passive_scale*wire_scale}
.ends
