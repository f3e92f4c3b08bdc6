nemix chain, RF 2.46 GHz at -50 dBm, LO 2.45 GHz at 0 dBm
.include netlist.sp

.param vdd=1.2
.param rf_dbm=-50 lo_dbm=0
.func emf(dbm) {2*sqrt(2*50*1e-3*pow(10, dbm/10))}

* SUPPLY AND REFERENCE
vvdd vdd 0 {vdd}
iiref vdd iref dc 100u

* SOURCES
vrf rf_emf 0 dc 0 sin(0 {emf(rf_dbm)} 2.46e9)
rrf rf_emf rf_in 50
vlo lo_emf 0 dc 0 sin(0 {emf(lo_dbm)} 2.45e9)
rlo lo_emf lo_in 50

xdut vdd 0 iref rf_in lo_in if_p if_n nemix

.include if_load.sp

* The window is the last 100 ns, one whole IF period. The 20 ns before it settle the LO
* coupling and the IF poles.
.tran 10p 120n 0 10p
.save v(rf_emf) v(if_p) v(if_n) i(vvdd) v(vdd)
.save v(xdut.xcore.mix_rf_p) v(xdut.xcore.mix_rf_n) v(xdut.xcore.mix_lo_p) v(xdut.xcore.mix_lo_n)
.save @n.xdut.xcore.xmixer.xm1.nsg13_lv_nmos[vds] @n.xdut.xcore.xmixer.xm1.nsg13_lv_nmos[vdss]
.save @n.xdut.xcore.xmixer.xm2.nsg13_lv_nmos[vds] @n.xdut.xcore.xmixer.xm2.nsg13_lv_nmos[vdss]
.save @n.xdut.xcore.xmixer.xs1.nsg13_lv_nmos[vds] @n.xdut.xcore.xmixer.xs1.nsg13_lv_nmos[vdss]
.save @n.xdut.xcore.xmixer.xs2.nsg13_lv_nmos[vds] @n.xdut.xcore.xmixer.xs2.nsg13_lv_nmos[vdss]
.save @n.xdut.xcore.xmixer.xs3.nsg13_lv_nmos[vds] @n.xdut.xcore.xmixer.xs3.nsg13_lv_nmos[vdss]
.save @n.xdut.xcore.xmixer.xs4.nsg13_lv_nmos[vds] @n.xdut.xcore.xmixer.xs4.nsg13_lv_nmos[vdss]
.save @n.xdut.xcore.xmixer.xmt.nsg13_lv_nmos[vds] @n.xdut.xcore.xmixer.xmt.nsg13_lv_nmos[vdss]
.save @n.xdut.xcore.xmixer.xmbp.nsg13_lv_pmos[vds] @n.xdut.xcore.xmixer.xmbp.nsg13_lv_pmos[vdss]
.save @n.xdut.xcore.xmixer.xmbn.nsg13_lv_pmos[vds] @n.xdut.xcore.xmixer.xmbn.nsg13_lv_pmos[vdss]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPERATING POINT
* Devices whose VDS holds still are read here. The mixer's stack moves with the LO and is read
* over the window below.
op
let lna_ma = @n.xdut.xlna.xm1.nsg13_lv_nmos[ids]*1e3
echo "lna_current_ma = $&lna_ma"
let tail_ma = @n.xdut.xcore.xmixer.xmt.nsg13_lv_nmos[ids]*1e3
let bleed_ma = abs(@n.xdut.xcore.xmixer.xmbp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xmixer.xmbn.nsg13_lv_pmos[ids])*1e3
let ratio = bleed_ma/tail_ma
echo "mixer_tail_ma = $&tail_ma"
echo "bleed_ratio = $&ratio"
let worst = 10000
foreach device xlna.xm1 xlna.xm2 xlna.xm1_replica xlna.xm2_replica xcore.xbalun.xmt xcore.xbalun.xm1 xcore.xbalun.xm2 xcore.xmixer.xmgate xcore.xmixer.xmtr xcore.xmixer.xmtd xlob.xmt xlob.xm1 xlob.xm2 xbias.xmref_cascode xbias.xmref_mirror xbias.xmref_follower xbias.xmncascode_bias xbias.xmbleed_cascode1 xbias.xmbleed_mirror1 xbias.xmbleed_cascode2 xbias.xmbleed_mirror2 xbias.xmbleed_cascode3 xbias.xmbleed_mirror3 xbias.xmbleed_cascode4 xbias.xmbleed_mirror4 xbias.xmfeed_cascode xbias.xmfeed_mirror
  let margin = (abs(@n.xdut.{$device}.nsg13_lv_nmos[vds]) - abs(@n.xdut.{$device}.nsg13_lv_nmos[vdss]))*1e3
  echo "VDS - VDSAT of $device: $&margin mV"
  if margin < worst
    let worst = margin
  end
end
foreach device xlna.xm_shift xcore.xmixer.xmbd xbias.xmpref_cascode xbias.xmpref_mirror xbias.xmncascode_feed xbias.xmlna_cascode xbias.xmlna_mirror xbias.xmrfb_cascode xbias.xmrfb_mirror xbias.xmlob_cascode xbias.xmlob_mirror xbias.xmmix_cascode1 xbias.xmmix_mirror1 xbias.xmmix_cascode2 xbias.xmmix_mirror2 xbias.xmmix_cascode3 xbias.xmmix_mirror3 xbias.xmmix_cascode4 xbias.xmmix_mirror4 xbias.xmgate_source
  let margin = (abs(@n.xdut.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xdut.{$device}.nsg13_lv_pmos[vdss]))*1e3
  echo "VDS - VDSAT of $device: $&margin mV"
  if margin < worst
    let worst = margin
  end
end
set worst_at_op = "$&worst"

* TRANSIENT
run
let worst = $worst_at_op
wrdata chain.txt v(rf_emf) v(if_p) v(if_n) i(vvdd) v(vdd) v(xdut.xcore.mix_rf_p) v(xdut.xcore.mix_rf_n) v(xdut.xcore.mix_lo_p) v(xdut.xcore.mix_lo_n)

* MIXER STACK OVER THE WINDOW
foreach device xm1 xm2 xs1 xs2 xs3 xs4 xmt
  let margin = (@n.xdut.xcore.xmixer.{$device}.nsg13_lv_nmos[vds] - @n.xdut.xcore.xmixer.{$device}.nsg13_lv_nmos[vdss])*1e3
  meas tran least_{$device} min margin from=20n to=120n
  let least = least_{$device}
  echo "least VDS - VDSAT of xcore.xmixer.$device over the window: $&least mV"
  if least < worst
    let worst = least
  end
end
foreach device xmbp xmbn
  let margin = (abs(@n.xdut.xcore.xmixer.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xmixer.{$device}.nsg13_lv_pmos[vdss]))*1e3
  meas tran least_{$device} min margin from=20n to=120n
  let least = least_{$device}
  echo "least VDS - VDSAT of xcore.xmixer.$device over the window: $&least mV"
  if least < worst
    let worst = least
  end
end
echo "headroom_mv = $&worst"
.endc
.end
