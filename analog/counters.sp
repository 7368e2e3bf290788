* TSPC program and swallow counters, N = 4P + S

* The program counter (a, b) counts 10, 11, 01, 00 and skips 01 when p is low.
* rst loads 00 synchronously, so it must span one rising edge of clk.
.subckt counters vdd vss clk rst p s0 s1 mc out
Xa vdd vss clk na a ab counters_flop
Xb vdd vss clk nb b bb counters_flop
Xo vdd vss clk no o ob counters_flop

* a <= not b
Npa1 pa1 clk vdd vdd pmos_lvt l=20n nfin=1 $ the counters have four input cycles, tpd 11 ps into 1 fF (inverter_delay tt, 20n, nfin 1)
Npa2 na b pa1 vdd pmos_lvt l=20n nfin=1 $ as Npa1
Nna1 na b vss vss nmos_lvt l=20n nfin=1 $ as Npa1
Nna2 na rst vss vss nmos_lvt l=20n nfin=1 $ reset pull-down, as Npa1

* b <= a and (p or not b)
Npb1 pb1 clk vdd vdd pmos_lvt l=20n nfin=1 $ minimum in a three-high stack, as Npa1
Npb2 pb2 ab pb1 vdd pmos_lvt l=20n nfin=1 $ as Npb1
Npb3 nb pb pb2 vdd pmos_lvt l=20n nfin=1 $ as Npb1
Npb4 nb b pb2 vdd pmos_lvt l=20n nfin=1 $ as Npb1
Nnb1 nb ab vss vss nmos_lvt l=20n nfin=1 $ as Npa1
Nnb2 nb pb nnb vss nmos_lvt l=20n nfin=1 $ as Npa1
Nnb3 nnb b vss vss nmos_lvt l=20n nfin=1 $ as Npa1
Nnb4 nb rst vss vss nmos_lvt l=20n nfin=1 $ reset pull-down, as Npa1

* o <= armed and not b
Npo1 po1 clk vdd vdd pmos_lvt l=20n nfin=1 $ minimum in a three-high stack, as Npa1
Npo2 po2 rb po1 vdd pmos_lvt l=20n nfin=1 $ as Npo1
Npo3 no b po2 vdd pmos_lvt l=20n nfin=1 $ as Npo1
Nno1 no rb vss vss nmos_lvt l=20n nfin=1 $ as Npa1
Nno2 no b vss vss nmos_lvt l=20n nfin=1 $ as Npa1
Nno3 no rst vss vss nmos_lvt l=20n nfin=1 $ reset pull-down, as Npa1

* armed after the first pass through a = b = 1, so that the first out edge
* comes a whole divider cycle after the count starts
Nrs1 prs a vdd vdd pmos_lvt l=20n nfin=1 $ static and slow, set once after a reset
Nrs2 prs b vdd vdd pmos_lvt l=20n nfin=1 $ as Nrs1
Nrs3 rb r prs vdd pmos_lvt l=20n nfin=1 $ as Nrs1
Nrs4 rb a nrs vss nmos_lvt l=20n nfin=1 $ as Nrs1
Nrs5 nrs b vss vss nmos_lvt l=20n nfin=1 $ as Nrs1
Nrs6 rb r vss vss nmos_lvt l=20n nfin=1 $ as Nrs1
Nrr1 prr rst vdd vdd pmos_lvt l=20n nfin=1 $ as Nrs1
Nrr2 r rb prr vdd pmos_lvt l=20n nfin=1 $ as Nrs1
Nrr3 r rb vss vss nmos_lvt l=20n nfin=1 $ as Nrs1
Nrr4 r rst vss vss nmos_lvt l=20n nfin=1 $ as Nrs1

* mc = a and (s1 or (s0 and not b)), or s0 and s1 and not p. The last term holds
* mc high through the reload when S = P. N = 19 (p high, S = 3) is not decoded.
Nma1 nma a vdd vdd pmos_lvt l=20n nfin=1 $ mc settles within three input cycles, tpd 11 ps into 1 fF (inverter_delay tt, 20n, nfin 1)
Nma2 nma s1 pma vdd pmos_lvt l=20n nfin=1 $ as Nma1
Nma3 pma bb vdd vdd pmos_lvt l=20n nfin=1 $ as Nma1
Nma4 pma s0 vdd vdd pmos_lvt l=20n nfin=1 $ as Nma1
Nma5 nma a nna vss nmos_lvt l=20n nfin=1 $ as Nma1
Nma6 nna s1 vss vss nmos_lvt l=20n nfin=1 $ as Nma1
Nma7 nna bb nnc vss nmos_lvt l=20n nfin=1 $ as Nma1
Nma8 nnc s0 vss vss nmos_lvt l=20n nfin=1 $ as Nma1
Nmt1 nmt s0 vdd vdd pmos_lvt l=20n nfin=1 $ as Nma1
Nmt2 nmt s1 vdd vdd pmos_lvt l=20n nfin=1 $ as Nma1
Nmt3 nmt pb vdd vdd pmos_lvt l=20n nfin=1 $ as Nma1
Nmt4 nmt s0 nmt1 vss nmos_lvt l=20n nfin=1 $ as Nma1
Nmt5 nmt1 s1 nmt2 vss nmos_lvt l=20n nfin=1 $ as Nma1
Nmt6 nmt2 pb vss vss nmos_lvt l=20n nfin=1 $ as Nma1
Nmc1 mc nma vdd vdd pmos_lvt l=20n nfin=1 $ parallel pull-up, tplh 11.7 ps into 1 fF (inverter_delay tt, 20n, nfin 1)
Nmc2 mc nmt vdd vdd pmos_lvt l=20n nfin=1 $ as Nmc1
Nmc3 mc nma nmc vss nmos_lvt l=20n nfin=2 $ stacked pair as strong as one fin, tpd 11 ps into 1 fF (inverter_delay tt, 20n, nfin 1)
Nmc4 nmc nmt vss vss nmos_lvt l=20n nfin=2 $ as Nmc3

Npp pb p vdd vdd pmos_lvt l=20n nfin=1 $ static
Npn pb p vss vss nmos_lvt l=20n nfin=1 $ pairs Npp

* out = o, held low by rst
Nout1 pout rst vdd vdd pmos_lvt l=20n nfin=4 $ stacked pair as strong as two fins, trise 8.1 ps into 1 fF (inverter_delay tt, 20n, nfin 2)
Nout2 out ob pout vdd pmos_lvt l=20n nfin=4 $ as Nout1
Nout3 out ob vss vss nmos_lvt l=20n nfin=2 $ tfall 6.5 ps into 1 fF (inverter_delay tt, 20n, nfin 2)
Nout4 out rst vss vss nmos_lvt l=20n nfin=2 $ reset pull-down, as Nout3

Cwna na vss {0.15f*passive_scale*wire_scale}
Cwnb nb vss {0.15f*passive_scale*wire_scale}
Cwno no vss {0.15f*passive_scale*wire_scale}
Cwa a vss {0.15f*passive_scale*wire_scale}
Cwab ab vss {0.15f*passive_scale*wire_scale}
Cwb b vss {0.15f*passive_scale*wire_scale}
Cwbb bb vss {0.15f*passive_scale*wire_scale}
Cwo o vss {0.15f*passive_scale*wire_scale}
Cwob ob vss {0.15f*passive_scale*wire_scale}
Cwr r vss {0.15f*passive_scale*wire_scale}
Cwrb rb vss {0.15f*passive_scale*wire_scale}
Cwpa1 pa1 vss {0.15f*passive_scale*wire_scale}
Cwpb1 pb1 vss {0.15f*passive_scale*wire_scale}
Cwpb2 pb2 vss {0.15f*passive_scale*wire_scale}
Cwnnb nnb vss {0.15f*passive_scale*wire_scale}
Cwpo1 po1 vss {0.15f*passive_scale*wire_scale}
Cwpo2 po2 vss {0.15f*passive_scale*wire_scale}
Cwprs prs vss {0.15f*passive_scale*wire_scale}
Cwnrs nrs vss {0.15f*passive_scale*wire_scale}
Cwprr prr vss {0.15f*passive_scale*wire_scale}
Cwnma nma vss {0.15f*passive_scale*wire_scale}
Cwpma pma vss {0.15f*passive_scale*wire_scale}
Cwnna nna vss {0.15f*passive_scale*wire_scale}
Cwnnc nnc vss {0.15f*passive_scale*wire_scale}
Cwnmt nmt vss {0.15f*passive_scale*wire_scale}
Cwnmt1 nmt1 vss {0.15f*passive_scale*wire_scale}
Cwnmt2 nmt2 vss {0.15f*passive_scale*wire_scale}
Cwnmc nmc vss {0.15f*passive_scale*wire_scale}
Cwmc mc vss {0.15f*passive_scale*wire_scale}
Cwpb pb vss {0.15f*passive_scale*wire_scale}
Cwpout pout vss {0.15f*passive_scale*wire_scale}
Cwout out vss {0.15f*passive_scale*wire_scale}
.ends

* One TSPC flip-flop, q <= n at the rising clock edge, with n from the caller's
* clocked input stage. Its keepers are those of prescaler45_flop, because the
* nodes here float for a whole phase of the prescaler output, nanoseconds in the
* slowest band.
.subckt counters_flop vdd vss clk n q qb
* precharged stage
Npc c clk vdd vdd pmos_lvt l=20n nfin=1 $ tplh 6.7 ps into 0.5 fF (inverter_delay tt, 20n, nfin 1)
Nnc1 c n m vss nmos_lvt l=20n nfin=3 $ c must fall before the output stage pulls q down, tphl 3.2 ps into 0.5 fF for 4 fins (inverter_delay tt, 20n)
Nnc2 m clk vss vss nmos_lvt l=20n nfin=3 $ as Nnc1

* output latch
Npq q c vdd vdd pmos_lvt l=20n nfin=1 $ tplh 6.7 ps into 0.5 fF (inverter_delay tt, 20n, nfin 1)
Nnq1 q clk k vss nmos_lvt l=20n nfin=1 $ weak, so that a high q dips little while c falls
Nnq2 k c vss vss nmos_lvt l=20n nfin=1 $ as Nnq1

Npi qb q vdd vdd pmos_lvt l=20n nfin=1 $ tpd 11 ps into 1 fF (inverter_delay tt, 20n, nfin 1)
Nni qb q vss vss nmos_lvt l=20n nfin=1 $ pairs Npi

* keepers
Nin nb n vdd vdd pmos_lvt l=20n nfin=1 $ tpd 6.3 ps into 0.5 fF (inverter_delay tt, 20n, nfin 1)
Nin2 nb n vss vss nmos_lvt l=20n nfin=1 $ pairs Nin
Nkn n nb m vss nmos_lvt l=40n nfin=1 $ 22 uA held against 3.4 nA of leakage (gmid_nn40 ss, 21.8 uA at 0.7 V, 3.4 nA at 0.05 V)
Nkc1 c q kc vdd pmos_lvt l=40n nfin=1 $ 14 uA against 9 nA (gmid_np40 ss)
Nkc2 kc n vdd vdd pmos_lvt l=40n nfin=1 $ as Nkc1
Nkc3 c k vss vss nmos_lvt l=40n nfin=1 $ as Nkn
Nkq1 q qb kq vdd pmos_lvt l=40n nfin=1 $ as Nkc1
Nkq2 kq clk vdd vdd pmos_lvt l=40n nfin=1 $ as Nkc1
Nkq3 q qb k vss nmos_lvt l=40n nfin=1 $ as Nkn

Cwc c vss {0.15f*passive_scale*wire_scale}
Cwm m vss {0.15f*passive_scale*wire_scale}
Cwk k vss {0.15f*passive_scale*wire_scale}
Cwnb nb vss {0.15f*passive_scale*wire_scale}
Cwkc kc vss {0.15f*passive_scale*wire_scale}
Cwkq kq vss {0.15f*passive_scale*wire_scale}
.ends
