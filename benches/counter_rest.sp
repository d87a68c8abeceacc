* khogro counter at rest

.include counter_fixture.sp

.param ramp_end = 100n
.param edge_at = 212n

* supplies, one on from the start and one ramped
Vdd VDD 0 {vdd}
Vramp VRAMP 0 pwl(0 0 {ramp_end} {vdd})

* clocks held high then low, or low then high, for 100 ns each
Vclock_high clock_high 0 pwl(0 {vdd} {edge_at} {vdd} {edge_at + 40p} 0)
Vclock_low clock_low 0 pwl(0 0 {edge_at} 0 {edge_at + 40p} {vdd})
Vclock_ramp_high clock_ramp_high 0 pwl(0 0 {ramp_end} {vdd} {edge_at} {vdd} {edge_at + 40p} 0)
Vclock_ramp_low clock_ramp_low 0 pwl(0 0 {edge_at} 0 {edge_at + 40p} {vdd})

* four counters
Xhigh clock_high VDD counter_fixture
Xlow clock_low VDD counter_fixture
Xramp_high clock_ramp_high VRAMP counter_fixture
Xramp_low clock_ramp_low VRAMP counter_fixture

.control
set num_threads=1
save VDD
foreach instance high low ramp_high ramp_low
  save x{$instance}.b0 x{$instance}.b1 x{$instance}.b2 x{$instance}.b3 x{$instance}.b4 x{$instance}.b5 x{$instance}.b6 x{$instance}.b7
  save x{$instance}.q0 x{$instance}.q1 x{$instance}.q2 x{$instance}.q3 x{$instance}.q4 x{$instance}.q5 x{$instance}.q6 x{$instance}.q7
  foreach stage 0 1 2 3 4 5 6 7
    save x{$instance}.xcount.qn$stage x{$instance}.xcount.x{$stage}.n1 x{$instance}.xcount.x{$stage}.n2
  end
end

* Start from zero volts, as a chip does, with no operating point
* Nothing moves at rest, so a 0.1 ns maximum step is enough, and the edge is a source breakpoint.
tran 10p 325n 0 100p uic
linearize
let vsupply = v(VDD)[0]
let half = vsupply / 2

* Read the count at the start and end of each rest, and every stored node's distance from a rail
compose read_at values 110n 210n 222n 322n
compose expected_step values 0 1 0 1
let count_changes = 0
let worst_mid = 0
let worst_at = 0
set worst_node = none
let n = 0
foreach instance high low ramp_high ramp_low
  let reading = vector(4)
  let r = 0
  while r < 4
    let index = floor(read_at[r] / 10p + 0.5)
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

  * Count a moved rest, and an edge that did not step by its own amount
  let step = reading[2] - reading[1]
  let step = step - 256 * floor(step / 256)
  let count_changes = count_changes + (reading[1] ne reading[0]) + (reading[3] ne reading[2]) + (step ne expected_step[n])
  let n = n + 1
end
echo "count_changes = $&count_changes"
echo "farthest from a rail $worst_node at" $&worst_at
echo "worst_mid_v = $&worst_mid"
.endc
.end
