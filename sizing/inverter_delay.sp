inverter delay table, one stage driving a load, L = 20 nm and 40 nm
.param nfin_n=1 nfin_p=1 len=20n cload=1f
vsupply vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 20p 10p 10p 990p 2000p)

* driver stage gives the test stage a real edge
Nd_p mid in vdd vdd pmos_lvt l=20n nfin=2
Nd_n mid in 0 0 nmos_lvt l=20n nfin=2
Nt_p out mid vdd vdd pmos_lvt l={len} nfin={nfin_p}
Nt_n out mid 0 0 nmos_lvt l={len} nfin={nfin_n}
cload out 0 {cload}

.options method=trap
.control
option numdgt=7
echo "len_nm nfin cload_ff tphl_ps tplh_ps tpd_ps tfall_ps trise_ps" > inverter_delay.txt
foreach len 20n 40n
  foreach nfin 1 2 4 8 16
    foreach cl 0.5f 1f 2f 5f 10f 20f
      alterparam len = $len
      alterparam nfin_n = $nfin
      alterparam nfin_p = $nfin
      alterparam cload = $cl
      reset
      tran 0.5p 2000p
      let half = v(vdd)[0] / 2
      let high = v(vdd)[0] * 0.8
      let low = v(vdd)[0] * 0.2
      meas tran tphl trig v(mid) val=$&half rise=1 targ v(out) val=$&half fall=1
      meas tran tplh trig v(mid) val=$&half fall=1 targ v(out) val=$&half rise=1
      meas tran tfall trig v(out) val=$&high fall=1 targ v(out) val=$&low fall=1
      meas tran trise trig v(out) val=$&low rise=1 targ v(out) val=$&high rise=1
      let tphl_ps = tphl * 1e12
      let tplh_ps = tplh * 1e12
      let tpd_ps = (tphl_ps + tplh_ps) / 2
      let tfall_ps = tfall * 1e12
      let trise_ps = trise * 1e12
      echo "$len $nfin $cl $&tphl_ps $&tplh_ps $&tpd_ps $&tfall_ps $&trise_ps" >> inverter_delay.txt
    end
  end
end
.endc
.end
