* ramp_source up and down currents

* supplies
vdda vdda 0 {vdd}

* iref and pcas drawn by bench current sinks, as the V-to-I converter's follower and cascode
* bias draw them
iref_src iref 0 dc 10u
ipcas_src pcas 0 dc 2.5u

* sum held at vcm as the integrator's virtual ground holds it, vcm through 50 Ohm
vsum sum 0 1.5
vcm_src vcm_in 0 1.5
rcm vcm_in vcm 50

* steering levels at vdda through 1 kOhm, dn high to start with
vdn_src dn_in 0 {vdd}
vdnb_src dnb_in 0 0
vup_src up_in 0 0
vupb_src upb_in 0 {vdd}
rdn dn_in dn 1k
rdnb dnb_in dnb 1k
rup up_in up 1k
rupb upb_in upb 1k

xdut iref pcas sum dn dnb up upb vcm vdda 0 ramp_source

.control
* read the vdda level for the steering sources
op
let vdda_level = v(vdda)
set high = "$&vdda_level"

* Each state is its own operating point, so the mirrors are fully settled, which a transient
* reaches only several microseconds after power-up. i(vsum) is positive when the block drives
* current into sum. Sum is also moved 50 mV either side of vcm, wider than the integrator lets it.
foreach sum_mv 1500 1450 1550
  let sum_level = $sum_mv / 1000
  alter vsum dc = $&sum_level

  * source into sum, dn high
  alter vdn_src dc = $high
  alter vdnb_src dc = 0
  alter vup_src dc = 0
  alter vupb_src dc = $high
  op
  let source_now = i(vsum) * 1e6
  set source = "$&source_now"
  echo "currents: sum at $sum_mv mV, dn high, $source uA into sum"

  * sink from sum, up high
  alter vdn_src dc = 0
  alter vdnb_src dc = $high
  alter vup_src dc = $high
  alter vupb_src dc = 0
  op
  let sink_now = -i(vsum) * 1e6
  let source_now = $source
  let updown = 200 * (source_now - sink_now) / (source_now + sink_now)
  echo "currents: sum at $sum_mv mV, up high, $&sink_now uA out of sum"

  * name the figures at vcm plainly and the others by their level
  if $sum_mv = 1500
    echo "source_ua = $&source_now"
    echo "sink_ua = $&sink_now"
    echo "updown_pct = $&updown"
  else
    echo "updown_{$sum_mv}mv_pct = $&updown"
  end
end
.endc

.end
