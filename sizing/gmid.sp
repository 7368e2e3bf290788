gm/ID table of one fin of nmos_lvt and pmos_lvt at L = 20 nm and 40 nm
vgate g 0 0
vdrain d 0 {vdd/2}
egate_p gp 0 g 0 -1
edrain_p dp 0 d 0 -1

Nn20 d g 0 0 nmos_lvt l=20n nfin=1
Nn40 d g 0 0 nmos_lvt l=40n nfin=1
Np20 dp gp 0 0 pmos_lvt l=20n nfin=1
Np40 dp gp 0 0 pmos_lvt l=40n nfin=1

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(g) @nn20[ids] @nn20[gm] @nn20[gds] @nn20[cgg] @nn20[vth]
save @nn40[ids] @nn40[gm] @nn40[gds] @nn40[cgg] @nn40[vth]
save @np20[ids] @np20[gm] @np20[gds] @np20[cgg] @np20[vth]
save @np40[ids] @np40[gm] @np40[gds] @np40[cgg] @np40[vth]
dc vgate 0.05 0.735 0.005
foreach dev nn20 nn40 np20 np40
  let vgs = v(g)
  let id_ua = abs(@{$dev}[ids]) * 1e6
  let gm_us = abs(@{$dev}[gm]) * 1e6
  let gm_over_id = gm_us / id_ua
  let gds_us = abs(@{$dev}[gds]) * 1e6
  let cgg_af = abs(@{$dev}[cgg]) * 1e18
  let ft_ghz = gm_us * 1e-6 / (2 * 3.14159265 * cgg_af * 1e-18) / 1e9
  wrdata gmid_{$dev}.txt vgs id_ua gm_us gm_over_id gds_us cgg_af ft_ghz
end
.endc
.end
