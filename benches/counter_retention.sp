* khogro counter retention

.include counter_fixture.sp

.param edge_at = 10.1u

Vdd VDD 0 {vdd}

* clock held high for 10 us, then low for 10 us
Vclock clock_source 0 pwl(0 {vdd} {edge_at} {vdd} {edge_at + 40p} 0)

* two counters at 0x33 and 0xcc, which put every stage state under each clock level
Xfirst clock_source VDD counter_fixture
Xsecond clock_source VDD counter_fixture

* set each stage from its clock level and q
* With its clock high a stage rests with n1 low, and n2 is the inverse of qn.
* With its clock low n2 is precharged, and n1 is the inverse of qn.
.ic v(xfirst.xcount.qn0)=0 v(xfirst.xcount.x0.n1)=0 v(xfirst.xcount.x0.n2)={vdd}
.ic v(xfirst.xcount.qn1)=0 v(xfirst.xcount.x1.n1)={vdd} v(xfirst.xcount.x1.n2)={vdd}
.ic v(xfirst.xcount.qn2)={vdd} v(xfirst.xcount.x2.n1)=0 v(xfirst.xcount.x2.n2)={vdd}
.ic v(xfirst.xcount.qn3)={vdd} v(xfirst.xcount.x3.n1)=0 v(xfirst.xcount.x3.n2)=0
.ic v(xfirst.xcount.qn4)=0 v(xfirst.xcount.x4.n1)=0 v(xfirst.xcount.x4.n2)={vdd}
.ic v(xfirst.xcount.qn5)=0 v(xfirst.xcount.x5.n1)={vdd} v(xfirst.xcount.x5.n2)={vdd}
.ic v(xfirst.xcount.qn6)={vdd} v(xfirst.xcount.x6.n1)=0 v(xfirst.xcount.x6.n2)={vdd}
.ic v(xfirst.xcount.qn7)={vdd} v(xfirst.xcount.x7.n1)=0 v(xfirst.xcount.x7.n2)=0
.ic v(xsecond.xcount.qn0)={vdd} v(xsecond.xcount.x0.n1)=0 v(xsecond.xcount.x0.n2)=0
.ic v(xsecond.xcount.qn1)={vdd} v(xsecond.xcount.x1.n1)=0 v(xsecond.xcount.x1.n2)=0
.ic v(xsecond.xcount.qn2)=0 v(xsecond.xcount.x2.n1)=0 v(xsecond.xcount.x2.n2)={vdd}
.ic v(xsecond.xcount.qn3)=0 v(xsecond.xcount.x3.n1)={vdd} v(xsecond.xcount.x3.n2)={vdd}
.ic v(xsecond.xcount.qn4)={vdd} v(xsecond.xcount.x4.n1)=0 v(xsecond.xcount.x4.n2)={vdd}
.ic v(xsecond.xcount.qn5)={vdd} v(xsecond.xcount.x5.n1)=0 v(xsecond.xcount.x5.n2)=0
.ic v(xsecond.xcount.qn6)=0 v(xsecond.xcount.x6.n1)=0 v(xsecond.xcount.x6.n2)={vdd}
.ic v(xsecond.xcount.qn7)=0 v(xsecond.xcount.x7.n1)={vdd} v(xsecond.xcount.x7.n2)={vdd}

.control
set num_threads=1
save VDD
foreach instance first second
  save x{$instance}.b0 x{$instance}.b1 x{$instance}.b2 x{$instance}.b3 x{$instance}.b4 x{$instance}.b5 x{$instance}.b6 x{$instance}.b7
  save x{$instance}.q0 x{$instance}.q1 x{$instance}.q2 x{$instance}.q3 x{$instance}.q4 x{$instance}.q5 x{$instance}.q6 x{$instance}.q7
  foreach stage 0 1 2 3 4 5 6 7
    save x{$instance}.xcount.qn$stage x{$instance}.xcount.x{$stage}.n1 x{$instance}.xcount.x{$stage}.n2
  end
end

* Nothing moves at rest, so a 20 ns maximum step is enough, and the edge is a source breakpoint.
tran 1n 20.2u 0 20n
linearize
let vsupply = v(VDD)[0]
let half = vsupply / 2

* Read the count at the start and end of each rest, and every stored node's distance from a rail
compose read_at values 0.1u 10.1u 10.2u 20.2u
compose start_count values 51 204
let count_changes = 0
let worst_mid = 0
let worst_at = 0
set worst_node = none
let n = 0
foreach instance first second
  let reading = vector(4)
  let r = 0
  while r < 4
    let index = floor(read_at[r] / 1n + 0.5)
    let value = 0
    let k = 0
    while k < 8
      set bit = "$&k"
      let value = value + 2^k * (v(x{$instance}.b$bit)[index] gt half)
      set nodes = ( q$bit xcount.qn$bit xcount.x{$bit}.n1 xcount.x{$bit}.n2 )
      foreach node $nodes
        let distance = half - abs(v(x{$instance}.{$node})[index] - half)
        if distance gt worst_mid
          let worst_mid = distance
          let worst_at = read_at[r]
          set worst_node = x{$instance}.{$node}
        end
      end
      let k = k + 1
    end
    let reading[r] = value
    let r = r + 1
  end
  echo "counter $instance reads" $&reading

  * Count a wrong start, a moved rest, and a falling clock edge that moved the count
  let count_changes = count_changes + (reading[0] ne start_count[n]) + (reading[1] ne reading[0]) + (reading[2] ne reading[1]) + (reading[3] ne reading[2])
  let n = n + 1
end
echo "farthest from a rail $worst_node at" $&worst_at
echo "count_changes = $&count_changes"
echo "worst_mid_v = $&worst_mid"
.endc
.end
