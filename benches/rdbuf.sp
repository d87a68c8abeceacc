* Readout buffer testbench
.param step={vdd/120} rate=2.2g

* supplies, one for each buffer under test
Vdd VDD 0 {vdd}
Vstep_supply VSTEP 0 {vdd}
Vburst_supply VBURST 0 {vdd}
Vlevel_supply VLEVEL 0 {vdd}
Vhold_supply VHOLD 0 {vdd}

* single edges from rest, input charge through a zero-volt probe
Vedge edge_src 0 pulse(0 {vdd} 1n 40p 40p 4n 10n 1)
Xedge_driver edge_drv edge_src VDD 0 sg13g2_buf_2
Vprobe edge_drv edge_in 0
Xedge edge_in edge_out 0 VSTEP 0 VSTEP VSTEP 0 rdbuf
Xedge_load edge_load edge_out VDD 0 sg13g2_inv_1

* burst of 20 periods at the ring rate, ending high, into a buffer that always follows
Vburst burst_src burst_tail pulse(0 {vdd} 11n 30p 30p {0.5/rate-30p} {1/rate} 20)
Vburst_tail burst_tail 0 pwl(0 0 {11n+20/rate} 0 {11n+20/rate+30p} {vdd})
Xburst_driver burst_in burst_src VDD 0 sg13g2_buf_2
Xburst burst_in burst_out 0 VBURST 0 VBURST VBURST 0 rdbuf
Xburst_load burst_load burst_out VDD 0 sg13g2_inv_1

* the same burst ending low into a held buffer, released 1 ns after the burst ends
* hold comes from en in the core, so it rises before the ring starts and falls as it freezes
* The held buffer reads its cleared state, high, and must fall after release, the slower direction.
Vburst_low burst_low_src 0 pulse(0 {vdd} 11n 30p 30p {0.5/rate-30p} {1/rate} 20)
Xheld_input_driver held_in burst_low_src VDD 0 sg13g2_buf_2
Vhold hold_src 0 pwl(0 0 10.5n 0 10.54n {vdd} {12n+20/rate} {vdd} {12n+20/rate+40p} 0)
Vhold_b hold_b_src 0 pwl(0 {vdd} 10.5n {vdd} 10.54n 0 {12n+20/rate} 0 {12n+20/rate+40p} {vdd})
Xhold_driver hold hold_src VDD 0 sg13g2_buf_2
Xhold_b_driver hold_b hold_b_src VDD 0 sg13g2_buf_2
Xheld held_in held_out hold hold_b hold VHOLD VHOLD 0 rdbuf
Xheld_load held_load held_out VDD 0 sg13g2_inv_1

* the burst ending high into a held buffer set the other way, which reads low and must rise after release
Vhigh_supply VHIGH 0 {vdd}
Xset_high burst_in set_high_out hold hold_b 0 hold_b VHIGH 0 rdbuf
Xset_high_load set_high_load set_high_out VDD 0 sg13g2_inv_1

* frozen levels in steps of vdd/120, up and down, each held 2 ns
* a held ring node is a floating capacitance, so each level comes through 50 kOhm
Vlevel level 0 pwl(0 0 7n {0*step} 7.02n {1*step} 9n {1*step} 9.02n {2*step} 
+ 11n {2*step} 11.02n {3*step} 13n {3*step} 13.02n {4*step} 15n {4*step} 
+ 15.02n {5*step} 17n {5*step} 17.02n {6*step} 19n {6*step} 19.02n {7*step} 
+ 21n {7*step} 21.02n {8*step} 23n {8*step} 23.02n {9*step} 25n {9*step} 
+ 25.02n {10*step} 27n {10*step} 27.02n {11*step} 29n {11*step} 29.02n {12*step} 
+ 31n {12*step} 31.02n {13*step} 33n {13*step} 33.02n {14*step} 35n {14*step} 
+ 35.02n {15*step} 37n {15*step} 37.02n {16*step} 39n {16*step} 39.02n {17*step} 
+ 41n {17*step} 41.02n {18*step} 43n {18*step} 43.02n {19*step} 45n {19*step} 
+ 45.02n {20*step} 47n {20*step} 47.02n {21*step} 49n {21*step} 49.02n {22*step} 
+ 51n {22*step} 51.02n {23*step} 53n {23*step} 53.02n {24*step} 55n {24*step} 
+ 55.02n {25*step} 57n {25*step} 57.02n {26*step} 59n {26*step} 59.02n {27*step} 
+ 61n {27*step} 61.02n {28*step} 63n {28*step} 63.02n {29*step} 65n {29*step} 
+ 65.02n {30*step} 67n {30*step} 67.02n {31*step} 69n {31*step} 69.02n {32*step} 
+ 71n {32*step} 71.02n {33*step} 73n {33*step} 73.02n {34*step} 75n {34*step} 
+ 75.02n {35*step} 77n {35*step} 77.02n {36*step} 79n {36*step} 79.02n {37*step} 
+ 81n {37*step} 81.02n {38*step} 83n {38*step} 83.02n {39*step} 85n {39*step} 
+ 85.02n {40*step} 87n {40*step} 87.02n {41*step} 89n {41*step} 89.02n {42*step} 
+ 91n {42*step} 91.02n {43*step} 93n {43*step} 93.02n {44*step} 95n {44*step} 
+ 95.02n {45*step} 97n {45*step} 97.02n {46*step} 99n {46*step} 99.02n {47*step} 
+ 101n {47*step} 101.02n {48*step} 103n {48*step} 103.02n {49*step} 105n {49*step} 
+ 105.02n {50*step} 107n {50*step} 107.02n {51*step} 109n {51*step} 109.02n {52*step} 
+ 111n {52*step} 111.02n {53*step} 113n {53*step} 113.02n {54*step} 115n {54*step} 
+ 115.02n {55*step} 117n {55*step} 117.02n {56*step} 119n {56*step} 119.02n {57*step} 
+ 121n {57*step} 121.02n {58*step} 123n {58*step} 123.02n {59*step} 125n {59*step} 
+ 125.02n {60*step} 127n {60*step} 127.02n {61*step} 129n {61*step} 129.02n {62*step} 
+ 131n {62*step} 131.02n {63*step} 133n {63*step} 133.02n {64*step} 135n {64*step} 
+ 135.02n {65*step} 137n {65*step} 137.02n {66*step} 139n {66*step} 139.02n {67*step} 
+ 141n {67*step} 141.02n {68*step} 143n {68*step} 143.02n {69*step} 145n {69*step} 
+ 145.02n {70*step} 147n {70*step} 147.02n {71*step} 149n {71*step} 149.02n {72*step} 
+ 151n {72*step} 151.02n {73*step} 153n {73*step} 153.02n {74*step} 155n {74*step} 
+ 155.02n {75*step} 157n {75*step} 157.02n {76*step} 159n {76*step} 159.02n {77*step} 
+ 161n {77*step} 161.02n {78*step} 163n {78*step} 163.02n {79*step} 165n {79*step} 
+ 165.02n {80*step} 167n {80*step} 167.02n {81*step} 169n {81*step} 169.02n {82*step} 
+ 171n {82*step} 171.02n {83*step} 173n {83*step} 173.02n {84*step} 175n {84*step} 
+ 175.02n {85*step} 177n {85*step} 177.02n {86*step} 179n {86*step} 179.02n {87*step} 
+ 181n {87*step} 181.02n {88*step} 183n {88*step} 183.02n {89*step} 185n {89*step} 
+ 185.02n {90*step} 187n {90*step} 187.02n {91*step} 189n {91*step} 189.02n {92*step} 
+ 191n {92*step} 191.02n {93*step} 193n {93*step} 193.02n {94*step} 195n {94*step} 
+ 195.02n {95*step} 197n {95*step} 197.02n {96*step} 199n {96*step} 199.02n {97*step} 
+ 201n {97*step} 201.02n {98*step} 203n {98*step} 203.02n {99*step} 205n {99*step} 
+ 205.02n {100*step} 207n {100*step} 207.02n {101*step} 209n {101*step} 
+ 209.02n {102*step} 211n {102*step} 211.02n {103*step} 213n {103*step} 
+ 213.02n {104*step} 215n {104*step} 215.02n {105*step} 217n {105*step} 
+ 217.02n {106*step} 219n {106*step} 219.02n {107*step} 221n {107*step} 
+ 221.02n {108*step} 223n {108*step} 223.02n {109*step} 225n {109*step} 
+ 225.02n {110*step} 227n {110*step} 227.02n {111*step} 229n {111*step} 
+ 229.02n {112*step} 231n {112*step} 231.02n {113*step} 233n {113*step} 
+ 233.02n {114*step} 235n {114*step} 235.02n {115*step} 237n {115*step} 
+ 237.02n {116*step} 239n {116*step} 239.02n {117*step} 241n {117*step} 
+ 241.02n {118*step} 243n {118*step} 243.02n {119*step} 245n {119*step} 
+ 245.02n {120*step} 247n {120*step} 247.02n {119*step} 249n {119*step} 
+ 249.02n {118*step} 251n {118*step} 251.02n {117*step} 253n {117*step} 
+ 253.02n {116*step} 255n {116*step} 255.02n {115*step} 257n {115*step} 
+ 257.02n {114*step} 259n {114*step} 259.02n {113*step} 261n {113*step} 
+ 261.02n {112*step} 263n {112*step} 263.02n {111*step} 265n {111*step} 
+ 265.02n {110*step} 267n {110*step} 267.02n {109*step} 269n {109*step} 
+ 269.02n {108*step} 271n {108*step} 271.02n {107*step} 273n {107*step} 
+ 273.02n {106*step} 275n {106*step} 275.02n {105*step} 277n {105*step} 
+ 277.02n {104*step} 279n {104*step} 279.02n {103*step} 281n {103*step} 
+ 281.02n {102*step} 283n {102*step} 283.02n {101*step} 285n {101*step} 
+ 285.02n {100*step} 287n {100*step} 287.02n {99*step} 289n {99*step} 
+ 289.02n {98*step} 291n {98*step} 291.02n {97*step} 293n {97*step} 293.02n {96*step} 
+ 295n {96*step} 295.02n {95*step} 297n {95*step} 297.02n {94*step} 299n {94*step} 
+ 299.02n {93*step} 301n {93*step} 301.02n {92*step} 303n {92*step} 303.02n {91*step} 
+ 305n {91*step} 305.02n {90*step} 307n {90*step} 307.02n {89*step} 309n {89*step} 
+ 309.02n {88*step} 311n {88*step} 311.02n {87*step} 313n {87*step} 313.02n {86*step} 
+ 315n {86*step} 315.02n {85*step} 317n {85*step} 317.02n {84*step} 319n {84*step} 
+ 319.02n {83*step} 321n {83*step} 321.02n {82*step} 323n {82*step} 323.02n {81*step} 
+ 325n {81*step} 325.02n {80*step} 327n {80*step} 327.02n {79*step} 329n {79*step} 
+ 329.02n {78*step} 331n {78*step} 331.02n {77*step} 333n {77*step} 333.02n {76*step} 
+ 335n {76*step} 335.02n {75*step} 337n {75*step} 337.02n {74*step} 339n {74*step} 
+ 339.02n {73*step} 341n {73*step} 341.02n {72*step} 343n {72*step} 343.02n {71*step} 
+ 345n {71*step} 345.02n {70*step} 347n {70*step} 347.02n {69*step} 349n {69*step} 
+ 349.02n {68*step} 351n {68*step} 351.02n {67*step} 353n {67*step} 353.02n {66*step} 
+ 355n {66*step} 355.02n {65*step} 357n {65*step} 357.02n {64*step} 359n {64*step} 
+ 359.02n {63*step} 361n {63*step} 361.02n {62*step} 363n {62*step} 363.02n {61*step} 
+ 365n {61*step} 365.02n {60*step} 367n {60*step} 367.02n {59*step} 369n {59*step} 
+ 369.02n {58*step} 371n {58*step} 371.02n {57*step} 373n {57*step} 373.02n {56*step} 
+ 375n {56*step} 375.02n {55*step} 377n {55*step} 377.02n {54*step} 379n {54*step} 
+ 379.02n {53*step} 381n {53*step} 381.02n {52*step} 383n {52*step} 383.02n {51*step} 
+ 385n {51*step} 385.02n {50*step} 387n {50*step} 387.02n {49*step} 389n {49*step} 
+ 389.02n {48*step} 391n {48*step} 391.02n {47*step} 393n {47*step} 393.02n {46*step} 
+ 395n {46*step} 395.02n {45*step} 397n {45*step} 397.02n {44*step} 399n {44*step} 
+ 399.02n {43*step} 401n {43*step} 401.02n {42*step} 403n {42*step} 403.02n {41*step} 
+ 405n {41*step} 405.02n {40*step} 407n {40*step} 407.02n {39*step} 409n {39*step} 
+ 409.02n {38*step} 411n {38*step} 411.02n {37*step} 413n {37*step} 413.02n {36*step} 
+ 415n {36*step} 415.02n {35*step} 417n {35*step} 417.02n {34*step} 419n {34*step} 
+ 419.02n {33*step} 421n {33*step} 421.02n {32*step} 423n {32*step} 423.02n {31*step} 
+ 425n {31*step} 425.02n {30*step} 427n {30*step} 427.02n {29*step} 429n {29*step} 
+ 429.02n {28*step} 431n {28*step} 431.02n {27*step} 433n {27*step} 433.02n {26*step} 
+ 435n {26*step} 435.02n {25*step} 437n {25*step} 437.02n {24*step} 439n {24*step} 
+ 439.02n {23*step} 441n {23*step} 441.02n {22*step} 443n {22*step} 443.02n {21*step} 
+ 445n {21*step} 445.02n {20*step} 447n {20*step} 447.02n {19*step} 449n {19*step} 
+ 449.02n {18*step} 451n {18*step} 451.02n {17*step} 453n {17*step} 453.02n {16*step} 
+ 455n {16*step} 455.02n {15*step} 457n {15*step} 457.02n {14*step} 459n {14*step} 
+ 459.02n {13*step} 461n {13*step} 461.02n {12*step} 463n {12*step} 463.02n {11*step} 
+ 465n {11*step} 465.02n {10*step} 467n {10*step} 467.02n {9*step} 469n {9*step} 
+ 469.02n {8*step} 471n {8*step} 471.02n {7*step} 473n {7*step} 473.02n {6*step} 
+ 475n {6*step} 475.02n {5*step} 477n {5*step} 477.02n {4*step} 479n {4*step} 
+ 479.02n {3*step} 481n {3*step} 481.02n {2*step} 483n {2*step} 483.02n {1*step} 
+ 485n {1*step} 485.02n {0*step})
Rlevel level level_in 50k
Clevel level_in 0 8f $ held ring node, estimated
Xlevel level_in level_out 0 VLEVEL 0 VLEVEL VLEVEL 0 rdbuf
Xlevel_load level_load level_out VDD 0 sg13g2_inv_1

.control
set num_threads=1
save edge_in edge_out burst_in burst_out level_in level_out held_out set_high_out hold VDD vprobe#branch vburst_supply#branch vlevel_supply#branch vhold_supply#branch
tran 10p 487n 0 10p
let vsupply = v(VDD)[1]
let half = vsupply/2

* measure delay and input charge from rest
meas tran delay_rise trig v(edge_in) val=$&half rise=1 targ v(edge_out) val=$&half rise=1
meas tran delay_fall trig v(edge_in) val=$&half fall=1 targ v(edge_out) val=$&half fall=1
meas tran input_charge integ i(Vprobe) from=0.9n to=3n
let delay_rise_ps = delay_rise*1e12
let delay_fall_ps = delay_fall*1e12
let delay_ps = max(delay_rise_ps, delay_fall_ps)
let input_ff = input_charge/vsupply*1e15

* measure supply current of a buffer that follows the burst
let burst_supply = -i(Vburst_supply)
meas tran burst_current avg burst_supply from=12n to=19n
let toggle_ua = burst_current*1e6

* measure the held buffer's current during the burst, its output swing and its release delay
let held_supply = -i(Vhold_supply)
meas tran held_current avg held_supply from=12n to=19n
meas tran held_min min v(held_out) from=11.5n to=20.5n
meas tran hold_fall when v(hold)=$&half fall=1
meas tran held_fall when v(held_out)=$&half fall=1
let held_ua = held_current*1e6
let held_swing_v = vsupply - held_min
let release_ps = (held_fall-hold_fall)*1e12
meas tran set_high_max max v(set_high_out) from=11.5n to=20.5n
meas tran set_high_rise when v(set_high_out)=$&half rise=1
let set_high_swing_v = set_high_max
let release_high_ps = (set_high_rise-hold_fall)*1e12

* sample each frozen level at the end of its hold
set vsupply = $&vsupply
linearize v(level_out) i(Vlevel_supply)
let vsupply = $vsupply
let half = vsupply/2
let worst = 0
let crowbar_max = 0
let rise_index = -1
let fall_index = -1
let j = 0
while j <= 240
  let sample = (6.95n + j*2n)/10p
  let out = v(level_out)[sample]
  let current = -i(Vlevel_supply)[sample]
  let distance = min(out, vsupply - out)
  if distance > worst
    let worst = distance
  end
  if current > crowbar_max
    let crowbar_max = current
  end
  if j <= 120
    if rise_index < 0
      if out > half
        let rise_index = j
      end
    end
  else
    if fall_index < 0
      if out < half
        let fall_index = 240 - j
      end
    end
  end
  if j = 60
    let crowbar_up = current
  end
  if j = 180
    let crowbar_down = current
  end
  let j = j + 1
end
let worst_mid_v = worst
let threshold_rise_v = rise_index*vsupply/120
let threshold_fall_v = fall_index*vsupply/120
let hysteresis_mv = (threshold_rise_v - threshold_fall_v)*1000
let crowbar_ua = max(crowbar_up, crowbar_down)*1e6
let crowbar_max_ua = crowbar_max*1e6

echo "delay_ps = $&tran1.delay_ps"
echo "delay_rise_ps = $&tran1.delay_rise_ps"
echo "delay_fall_ps = $&tran1.delay_fall_ps"
echo "input_ff = $&tran1.input_ff"
echo "toggle_ua = $&tran1.toggle_ua"
echo "held_ua = $&tran1.held_ua"
echo "held_swing_v = $&tran1.held_swing_v"
echo "release_ps = $&tran1.release_ps"
echo "set_high_swing_v = $&tran1.set_high_swing_v"
echo "release_high_ps = $&tran1.release_high_ps"
echo "worst_mid_v = $&worst_mid_v"
echo "threshold_rise_v = $&threshold_rise_v"
echo "threshold_fall_v = $&threshold_fall_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "crowbar_ua = $&crowbar_ua"
echo "crowbar_max_ua = $&crowbar_max_ua"
.endc
.end
