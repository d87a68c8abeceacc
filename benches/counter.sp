* Ripple counter testbench
.param burst=382
* test 1.3 times the ring's frequency, 2.5 GHz at ss (1.08 V), 4.0 GHz at tt and 5.9 GHz at ff (1.32 V, -20 C)
.param rate={vdd < 1.1 ? 2.5g : (vdd > 1.3 ? 5.9g : 4.0g)}
.param burst_end={14n + burst/rate}
.csparam burst_end={burst_end}
.csparam burst_count={burst}

* supplies, the counter on its own
Vdd VDD 0 {vdd}
Vcount VCOUNT 0 {vdd}

* clock s: three slow edges, a burst at the test rate, two slow edges
* the third edge carries 0x7f to 0x80, the last one 0xff to 0x00
Vslow1 s_src s_mid1 pulse(0 {vdd} 2n 30p 30p 2n 4n 3)
Vburst s_mid1 s_mid2 pulse(0 {vdd} 14n 30p 30p {0.5/rate-30p} {1/rate} {burst})
Vslow2 s_mid2 0 pulse(0 {vdd} {burst_end+4n} 30p 30p 2n 4n 2)
Xdriver s_drive s_src VDD 0 sg13g2_buf_4
Vprobe s_drive s 0

* counter, every output read through a following readout buffer into a kit inverter
Xcount s q0 q1 q2 q3 q4 q5 q6 q7 VCOUNT 0 cnt8
Xread0 q0 b0 0 VDD 0 VDD VDD 0 rdbuf
Xread1 q1 b1 0 VDD 0 VDD VDD 0 rdbuf
Xread2 q2 b2 0 VDD 0 VDD VDD 0 rdbuf
Xread3 q3 b3 0 VDD 0 VDD VDD 0 rdbuf
Xread4 q4 b4 0 VDD 0 VDD VDD 0 rdbuf
Xread5 q5 b5 0 VDD 0 VDD VDD 0 rdbuf
Xread6 q6 b6 0 VDD 0 VDD VDD 0 rdbuf
Xread7 q7 b7 0 VDD 0 VDD VDD 0 rdbuf
Xload0 l0 b0 VDD 0 sg13g2_inv_1
Xload1 l1 b1 VDD 0 sg13g2_inv_1
Xload2 l2 b2 VDD 0 sg13g2_inv_1
Xload3 l3 b3 VDD 0 sg13g2_inv_1
Xload4 l4 b4 VDD 0 sg13g2_inv_1
Xload5 l5 b5 VDD 0 sg13g2_inv_1
Xload6 l6 b6 VDD 0 sg13g2_inv_1
Xload7 l7 b7 VDD 0 sg13g2_inv_1

* start at count 0x7d with s low
.ic v(xcount.qn0)=0 v(xcount.x0.n1)={vdd} v(xcount.x0.n2)={vdd}
.ic v(xcount.qn1)={vdd} v(xcount.x1.n1)=0 v(xcount.x1.n2)={vdd}
.ic v(xcount.qn2)=0 v(xcount.x2.n1)=0 v(xcount.x2.n2)={vdd}
.ic v(xcount.qn3)=0 v(xcount.x3.n1)={vdd} v(xcount.x3.n2)={vdd}
.ic v(xcount.qn4)=0 v(xcount.x4.n1)={vdd} v(xcount.x4.n2)={vdd}
.ic v(xcount.qn5)=0 v(xcount.x5.n1)={vdd} v(xcount.x5.n2)={vdd}
.ic v(xcount.qn6)=0 v(xcount.x6.n1)={vdd} v(xcount.x6.n2)={vdd}
.ic v(xcount.qn7)={vdd} v(xcount.x7.n1)=0 v(xcount.x7.n2)={vdd}

.control
set num_threads=1
save s q7 b0 b1 b2 b3 b4 b5 b6 b7 VDD vprobe#branch vcount#branch
let stop = burst_end + 12n
tran 5p $&stop 0 5p
let vsupply = v(VDD)[1]
let half = vsupply/2
let high = 0.9*vsupply
let low = 0.1*vsupply

* measure the two full carries from s to a settled q7
meas tran carry_up_start when v(s)=$&half rise=3
meas tran carry_up_end when v(q7)=$&high rise=1 td=9n
let carry_td = burst_end + 7n
let last_edge = burst_count + 5
meas tran carry_down_start when v(s)=$&half rise=$&last_edge
meas tran carry_down_end when v(q7)=$&low fall=1 td=$&carry_td
let carry_up_ns = (carry_up_end - carry_up_start)*1e9
let carry_down_ns = (carry_down_end - carry_down_start)*1e9
let ripple = max(carry_up_ns, carry_down_ns)
set ripple = $&ripple

* measure the charge into s on the first edge and the counter charge per edge in the burst
meas tran s_charge integ i(Vprobe) from=1.9n to=3n
let s_load_ff = s_charge/vsupply*1e15
let count_supply = -i(Vcount)
let charge_end = burst_end + 3n
meas tran burst_charge integ count_supply from=13.9n to=$&charge_end
let edge_charge_fc = burst_charge/burst_count*1e15
* scale to 50 MHz conversions of 1 ns windows, 2.2 GHz ring at typical
let current_ua = edge_charge_fc*1e-15*2.2e9*1e-9*50e6*1e6
set s_load = $&s_load_ff
set edge_charge = $&edge_charge_fc
set current = $&current_ua
set vsupply = $&vsupply

* read the buffered count after the first carry, after the burst and at the end
set burst_end = $&burst_end
linearize b0 b1 b2 b3 b4 b5 b6 b7
let burst_end = $burst_end
let half = $vsupply/2
let r = 0
while r < 3
  let sample = 13.5n
  if r = 1
    let sample = burst_end + 3.5n
  end
  if r = 2
    let sample = burst_end + 11.5n
  end
  let index = sample/5p
  let value = (b0[index] gt half) + 2*(b1[index] gt half) + 4*(b2[index] gt half) + 8*(b3[index] gt half)
  let value = value + 16*(b4[index] gt half) + 32*(b5[index] gt half) + 64*(b6[index] gt half) + 128*(b7[index] gt half)
  if r = 0
    let first = value
  end
  if r = 1
    let second = value
  end
  if r = 2
    let third = value
  end
  let r = r + 1
end
echo "readings $&first $&second $&third"

* compare the burst difference with the edge count, modulo 256
let difference = second - first
let difference = difference - 256*floor(difference/256)
let expected = burst_count - 256*floor(burst_count/256)
let count_error = abs(difference - expected)
let carry_error = abs(first - 128) + abs(third)
echo "count_error = $&count_error"
echo "carry_error = $&carry_error"
echo "ripple_ns = $ripple"
echo "s_load_ff = $s_load"
echo "edge_charge_fc = $edge_charge"
echo "current_ua = $current"
.endc
.end
