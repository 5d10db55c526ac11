lysramp controller smoke test

.param vddd=1.2
.include $ROOT/bench/ctrl.inc

* Clock, reset and a code 512 pulse
* Reset is released between clock edges, so cycle 0 starts at 105 ns and
* the vertex falls at 3475 ns. The pulse is 2882.5 ns wide (code 512.5)
* and centred there. sel rises during the first frame, so the second frame,
* from 6355 ns, tracks vin1.
vclk clk_source 0 pulse(0 {vddd} 0 100p 100p 2.4n 5n)
vrst rst_source 0 pulse(0 {vddd} 101.2n 100p 100p 1 2)
vcmp cmp_source 0 pulse(0 {vddd} 2033.7n 100p 100p 2882.4n 10u)
rclk clk_source clk 1k
rrst rst_source rst_n 1k
rcmp cmp_source cmp 1k
vsel sel 0 pulse(0 {vddd} 1u 100p 100p 1 2)
vcal_req cal_req 0 0

xctrl clk rst_n cmp sel cal_req trk0 trk1 trkc top irst rmp dn up valid over under
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11
+ channel0 channel1 cal_done
+ ctrl

.control
save trk0 trk1 trkc valid over under channel0 channel1 cal_done code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11
tran 1n 6600n
meas tran trk0_next find v(trk0) at=6500n
meas tran trk1_next find v(trk1) at=6500n
meas tran trkc_next find v(trkc) at=6500n

* Read the result at the end
* Bits are read at 0.6 V, within 10% of half vddd at every corner.
let last = length(time) - 1
let code = 0
let count = 0
let weight = 1
let bit = 0
while bit < 12
  if bit < 10
    let code = code + weight * (v(code{$&bit})[last] gt 0.6)
  end
  let count = count + weight * (v(count{$&bit})[last] gt 0.6)
  let weight = weight * 2
  let bit = bit + 1
end
let valid_out = v(valid)[last] gt 0.6
let over_out = v(over)[last] gt 0.6
let under_out = v(under)[last] gt 0.6
let channel_out = (v(channel0)[last] gt 0.6) + 2 * (v(channel1)[last] gt 0.6)
let cal_done_out = v(cal_done)[last] gt 0.6
echo "code = $&code"
echo "count = $&count"
echo "valid = $&valid_out"
echo "over = $&over_out"
echo "under = $&under_out"
echo "channel = $&channel_out"
echo "cal_done = $&cal_done_out"
let tracking = (trk0_next gt 0.6) + 2 * (trk1_next gt 0.6) + 4 * (trkc_next gt 0.6)
echo "tracking = $&tracking"
.endc

.end
