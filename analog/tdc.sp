.subckt tdc_stage vdd vss in out
Np out in vdd vdd pmos_lvt l=20n nfin=2 $ tplh 9.6 ps into 0.5 fF at ss at nfin 1 is the slow edge, so the pull-up is doubled (inverter_delay ss, 20n)
Nn out in vss vss nmos_lvt l=20n nfin=1 $ tphl 8.1 ps into 0.5 fF at ss (inverter_delay ss, 20n, nfin 1)
Cwout out vss {0.15f*passive_scale*wire_scale}
.ends tdc_stage

.subckt tdc_sampler vdd vss d clk clkb en qb
* input stage, open while clk is low
* clkb falls with clk rising, so a rising tap is cut off at the same instant as a falling one
Np1 a d vdd vdd pmos_lvt l=20n nfin=1 $ gate load matched by the replica's trim capacitors
Np2 x clk a vdd pmos_lvt l=20n nfin=1 $ minimum, in series with Np1
Nn1c x clkb e vss nmos_lvt l=20n nfin=1 $ minimum, in series with Nn1
Nn1 e d vss vss nmos_lvt l=20n nfin=1 $ as Np1, 60 aF on the tap (gmid_nn20 tt)

* precharged stage
Np3 y clk vdd vdd pmos_lvt l=20n nfin=1 $ precharge has the whole 2 ns low phase, tplh 9.6 ps into 0.5 fF at ss (inverter_delay ss, 20n, nfin 1)
Nn2 y x b vss nmos_lvt l=20n nfin=2 $ stack of two at nfin 2 outruns the 40n keeper about 2 to 1 (gmid nn20, np40 ss)
Nn3 b clk vss vss nmos_lvt l=20n nfin=2 $ as Nn2

* output stage
Np4 qb y vdd vdd pmos_lvt l=20n nfin=2 $ tplh 17 ps into 2 fF at ss, the latch and the logic's flop (inverter_delay ss, 20n, nfin 2)
Nn4 qb clk c vss nmos_lvt l=20n nfin=2 $ stack of two at nfin 2 is one fin, tphl 26 ps into 2 fF at ss (inverter_delay ss, 20n, nfin 1)
Nn5 c y vss vss nmos_lvt l=20n nfin=2 $ as Nn4

* keepers
* en rises only after y has settled, so Nk3 never races the evaluation
Nk1 y qb vdd vdd pmos_lvt l=40n nfin=1 $ weak keeper, 12.9 uA at 0.665 V, half the Nn2 stack (gmid_np40 ss)
Nk2 x y vdd vdd pmos_lvt l=20n nfin=1 $ full strength, since nothing fights it once clk is high and it ends metastability fast
Nk3 x en c vss nmos_lvt l=20n nfin=1 $ holds a low x at c, which Nn5 grounds while y is high

Cwa a vss {0.15f*passive_scale*wire_scale}
Cwx x vss {0.15f*passive_scale*wire_scale}
Cwe e vss {0.15f*passive_scale*wire_scale}
Cwy y vss {0.15f*passive_scale*wire_scale}
Cwb b vss {0.15f*passive_scale*wire_scale}
Cwc c vss {0.15f*passive_scale*wire_scale}
Cwqb qb vss {0.15f*passive_scale*wire_scale}
.ends tdc_sampler

.subckt tdc_retime vdd vss d ref refb w wb hold out
* transmission gate, open while ref is low
Ntn hold refb d vss nmos_lvt l=20n nfin=1 $ minimum, writes hold well inside the write window, 25.7 uA a fin (gmid_nn20 ss)
Ntp hold ref d vdd pmos_lvt l=20n nfin=1 $ pairs Ntn

Np out hold vdd vdd pmos_lvt l=20n nfin=1 $ tpd 11 ps into 1 fF, the logic's flop (inverter_delay tt, 20n, nfin 1)
Nn out hold vss vss nmos_lvt l=20n nfin=1 $ pairs Np

* feedback, off while the sampler writes
Nkp kp out vdd vdd pmos_lvt l=40n nfin=1 $ weakest size, it only holds against leakage
Nkpw hold w kp vdd pmos_lvt l=20n nfin=1 $ minimum switch, Nkp sets the strength
Nkn kn out vss vss nmos_lvt l=40n nfin=1 $ as Nkp
Nknw hold wb kn vss nmos_lvt l=20n nfin=1 $ as Nkpw

Cwhold hold vss {0.15f*passive_scale*wire_scale}
Cwout out vss {0.15f*passive_scale*wire_scale}
Cwkp kp vss {0.15f*passive_scale*wire_scale}
Cwkn kn vss {0.15f*passive_scale*wire_scale}
.ends tdc_retime

.subckt tdc vdd vss ref div q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
* delay line
Xl1 vdd vss div t0 tdc_stage
Xl2 vdd vss t0 t1 tdc_stage
Xl3 vdd vss t1 t2 tdc_stage
Xl4 vdd vss t2 t3 tdc_stage
Xl5 vdd vss t3 t4 tdc_stage
Xl6 vdd vss t4 t5 tdc_stage
Xl7 vdd vss t5 t6 tdc_stage
Xl8 vdd vss t6 t7 tdc_stage
Xl9 vdd vss t7 t8 tdc_stage
Xl10 vdd vss t8 t9 tdc_stage
Xl11 vdd vss t9 t10 tdc_stage
Xl12 vdd vss t10 t11 tdc_stage
Xl13 vdd vss t11 t12 tdc_stage
Xl14 vdd vss t12 t13 tdc_stage
Xl15 vdd vss t13 t14 tdc_stage
Xl16 vdd vss t14 t15 tdc_stage
* the next stage's gates, so the last tap sees the same load as the others
Ctail t15 vss {0.2f*passive_scale} $ three fins at cgg 61 aF (gmid nn20 and np20 tt)

* sampler clock, a replica of eight line stages and a clock buffer
* a trim capacitor stands in for each tap's sampler input
* the buffer's delay stands for the samplers' setup time, so code 8 falls at coincidence
Xr1 vdd vss ref r1 tdc_stage
Xr2 vdd vss r1 r2 tdc_stage
Xr3 vdd vss r2 r3 tdc_stage
Xr4 vdd vss r3 r4 tdc_stage
Xr5 vdd vss r4 r5 tdc_stage
Xr6 vdd vss r5 r6 tdc_stage
Xr7 vdd vss r6 r7 tdc_stage
Xr8 vdd vss r7 r8 tdc_stage
Ct1 r1 vss {0.1f*passive_scale}
Ct2 r2 vss {0.1f*passive_scale}
Ct3 r3 vss {0.1f*passive_scale}
Ct4 r4 vss {0.1f*passive_scale}
Ct5 r5 vss {0.1f*passive_scale}
Ct6 r6 vss {0.1f*passive_scale}
Ct7 r7 vss {0.1f*passive_scale}
Nb1p clkn r8 vdd vdd pmos_lvt l=20n nfin=2 $ fanout 3 into Nb2, tpd 6.6 ps into 1 fF (inverter_delay tt, 20n, nfin 2)
Nb1n clkn r8 vss vss nmos_lvt l=20n nfin=2 $ pairs Nb1p
Nb2p clk clkn vdd vdd pmos_lvt l=20n nfin=6 $ tpd 9.3 ps into 5 fF at nfin 8 (inverter_delay tt, 20n)
Nb2n clk clkn vss vss nmos_lvt l=20n nfin=6 $ pairs Nb2p
Nclkb_p clkb r8 vdd vdd pmos_lvt l=20n nfin=1 $ clkb falls 5 to 9 ps before clk rises, which balances rising and falling taps
Nclkb_n clkb r8 vss vss nmos_lvt l=20n nfin=1 $ pairs Nclkb_p
Cwclkn clkn vss {0.15f*passive_scale*wire_scale}
Cwclk clk vss {0.15f*passive_scale*wire_scale}
Cwclkb clkb vss {0.15f*passive_scale*wire_scale}

* x-low keeper enable, 40 to 100 ps after clk
Nd1p end clk vdd vdd pmos_lvt l=40n nfin=1 $ tpd 41 ps into 2 fF at ss (inverter_delay ss, 40n, nfin 1)
Nd1n end clk vss vss nmos_lvt l=40n nfin=1 $ pairs Nd1p
Nd2p en end vdd vdd pmos_lvt l=20n nfin=1 $ tpd 11 ps into 1 fF, the 16 Nk3 gates (inverter_delay tt, 20n, nfin 1)
Nd2n en end vss vss nmos_lvt l=20n nfin=1 $ pairs Nd2p
Cwend end vss {0.15f*passive_scale*wire_scale}
Cend end vss {3f*passive_scale} $ sets the delay
Cwen en vss {0.15f*passive_scale*wire_scale}

* retiming clock
Nrefb_p refb ref vdd vdd pmos_lvt l=20n nfin=2 $ tpd 11 ps into 2 fF, the 16 gates (inverter_delay tt, 20n, nfin 2)
Nrefb_n refb ref vss vss nmos_lvt l=20n nfin=2 $ pairs Nrefb_p
Cwrefb refb vss {0.15f*passive_scale*wire_scale}

* write window, ref low and clk high
Nwp1 wp ref vdd vdd pmos_lvt l=20n nfin=2 $ stack of two turns the keepers off 10 to 21 ps after ref falls
Nwp2 w clkn wp vdd pmos_lvt l=20n nfin=2 $ as Nwp1
Nwn1 w ref vss vss nmos_lvt l=20n nfin=1 $ parallel pull-down, tphl 10 ps into 1 fF, the 16 Nkpw gates (inverter_delay tt, 20n, nfin 1)
Nwn2 w clkn vss vss nmos_lvt l=20n nfin=1 $ as Nwn1
Nwbp wb w vdd vdd pmos_lvt l=20n nfin=1 $ tpd 11 ps into 1 fF, the 16 Nknw gates (inverter_delay tt, 20n, nfin 1)
Nwbn wb w vss vss nmos_lvt l=20n nfin=1 $ pairs Nwbp
Cwwp wp vss {0.15f*passive_scale*wire_scale}
Cww w vss {0.15f*passive_scale*wire_scale}
Cwwb wb vss {0.15f*passive_scale*wire_scale}

* samplers
Xs0 vdd vss t0 clk clkb en s0 tdc_sampler
Xs1 vdd vss t1 clk clkb en s1 tdc_sampler
Xs2 vdd vss t2 clk clkb en s2 tdc_sampler
Xs3 vdd vss t3 clk clkb en s3 tdc_sampler
Xs4 vdd vss t4 clk clkb en s4 tdc_sampler
Xs5 vdd vss t5 clk clkb en s5 tdc_sampler
Xs6 vdd vss t6 clk clkb en s6 tdc_sampler
Xs7 vdd vss t7 clk clkb en s7 tdc_sampler
Xs8 vdd vss t8 clk clkb en s8 tdc_sampler
Xs9 vdd vss t9 clk clkb en s9 tdc_sampler
Xs10 vdd vss t10 clk clkb en s10 tdc_sampler
Xs11 vdd vss t11 clk clkb en s11 tdc_sampler
Xs12 vdd vss t12 clk clkb en s12 tdc_sampler
Xs13 vdd vss t13 clk clkb en s13 tdc_sampler
Xs14 vdd vss t14 clk clkb en s14 tdc_sampler
Xs15 vdd vss t15 clk clkb en s15 tdc_sampler

* retiming latches
* even taps fall as the edge passes, so their code is taken before the output inverter
Xq0 vdd vss s0 ref refb w wb q0 m0 tdc_retime
Xq1 vdd vss s1 ref refb w wb h1 q1 tdc_retime
Xq2 vdd vss s2 ref refb w wb q2 m2 tdc_retime
Xq3 vdd vss s3 ref refb w wb h3 q3 tdc_retime
Xq4 vdd vss s4 ref refb w wb q4 m4 tdc_retime
Xq5 vdd vss s5 ref refb w wb h5 q5 tdc_retime
Xq6 vdd vss s6 ref refb w wb q6 m6 tdc_retime
Xq7 vdd vss s7 ref refb w wb h7 q7 tdc_retime
Xq8 vdd vss s8 ref refb w wb q8 m8 tdc_retime
Xq9 vdd vss s9 ref refb w wb h9 q9 tdc_retime
Xq10 vdd vss s10 ref refb w wb q10 m10 tdc_retime
Xq11 vdd vss s11 ref refb w wb h11 q11 tdc_retime
Xq12 vdd vss s12 ref refb w wb q12 m12 tdc_retime
Xq13 vdd vss s13 ref refb w wb h13 q13 tdc_retime
Xq14 vdd vss s14 ref refb w wb q14 m14 tdc_retime
Xq15 vdd vss s15 ref refb w wb h15 q15 tdc_retime
.ends tdc
