* Idle ring start from harmonic and mid-rail states
.csparam vdd_c={vdd}

* Supply
Vdd VDD 0 {vdd}

* Hold, set and run, then freeze, read sb, set and read sb again, five times
* The runs before the sets are 4.0, 2.0, 2.1, 2.2 and 2.3 ns long, so that some of them freeze the ring with s high at every corner.
* Each set lasts 2 ns and sb is read 1.5 ns after it, half a nanosecond before the next run. The logic's set lasts a
* reference period, and the trigger must be low before the ring restarts. At ss the reset takes about 0.9 ns to pull
* a high p0 low, and the trigger follows p0.
Vrst rst_src 0 pwl(0 0 1n 0 1.04n {vdd} 3n {vdd} 3.04n 0
+ 9.8n 0 9.84n {vdd} 11.8n {vdd} 11.84n 0
+ 17.8n 0 17.84n {vdd} 19.8n {vdd} 19.84n 0
+ 25.9n 0 25.94n {vdd} 27.9n {vdd} 27.94n 0
+ 34.1n 0 34.14n {vdd} 36.1n {vdd} 36.14n 0
+ 42.4n 0 42.44n {vdd} 44.4n {vdd} 44.44n 0)
Xdrive_rst ring_rst rst_src VDD 0 sg13g2_buf_2
Ven en_src 0 pwl(0 0 3.5n 0 3.54n {vdd} 7.5n {vdd} 7.54n 0
+ 13.8n 0 13.84n {vdd} 15.8n {vdd} 15.84n 0
+ 21.8n 0 21.84n {vdd} 23.9n {vdd} 23.94n 0
+ 29.9n 0 29.94n {vdd} 32.1n {vdd} 32.14n 0
+ 38.1n 0 38.14n {vdd} 40.4n {vdd} 40.44n 0)
Xdrive_en en en_src VDD 0 sg13g2_buf_2
Venb en_b_src 0 pwl(0 {vdd} 3.5n {vdd} 3.54n 0 7.5n 0 7.54n {vdd}
+ 13.8n {vdd} 13.84n 0 15.8n 0 15.84n {vdd}
+ 21.8n {vdd} 21.84n 0 23.9n 0 23.94n {vdd}
+ 29.9n {vdd} 29.94n 0 32.1n 0 32.14n {vdd}
+ 38.1n {vdd} 38.14n 0 40.4n 0 40.44n {vdd})
Xdrive_en_b en_b en_b_src VDD 0 sg13g2_buf_2

* Ring started from every node at mid-rail, with its readout and counter
Xmid_osc en en_b ring_rst pmid0 pmid1 pmid2 pmid3 pmid4 pmid5 pmid6 pmid7 pmid8 pmid9 pmid10 pmid11 pmid12 pmid13 pmid14 smid VDD 0 osc
Xmid_read_p0 pmid0 phmid0 en en_b en VDD VDD 0 rdbuf
Xmid_read_p1 pmid1 phmid1 en en_b 0 en_b VDD 0 rdbuf
Xmid_read_p2 pmid2 phmid2 en en_b en VDD VDD 0 rdbuf
Xmid_read_p3 pmid3 phmid3 en en_b 0 en_b VDD 0 rdbuf
Xmid_read_p4 pmid4 phmid4 en en_b en VDD VDD 0 rdbuf
Xmid_read_p5 pmid5 phmid5 en en_b 0 en_b VDD 0 rdbuf
Xmid_read_p6 pmid6 phmid6 en en_b en VDD VDD 0 rdbuf
Xmid_read_p7 pmid7 phmid7 en en_b 0 en_b VDD 0 rdbuf
Xmid_read_p8 pmid8 phmid8 en en_b en VDD VDD 0 rdbuf
Xmid_read_p9 pmid9 phmid9 en en_b 0 en_b VDD 0 rdbuf
Xmid_read_p10 pmid10 phmid10 en en_b en VDD VDD 0 rdbuf
Xmid_read_p11 pmid11 phmid11 en en_b 0 en_b VDD 0 rdbuf
Xmid_read_p12 pmid12 phmid12 en en_b en VDD VDD 0 rdbuf
Xmid_read_p13 pmid13 phmid13 en en_b 0 en_b VDD 0 rdbuf
Xmid_read_p14 pmid14 phmid14 en en_b en VDD VDD 0 rdbuf
Xmid_read_s smid sbmid en en_b en VDD VDD 0 rdbuf
Xmid_load_s mid_nc_sb sbmid VDD 0 sg13g2_inv_1
Xmid_count smid qmid0 qmid1 qmid2 qmid3 qmid4 qmid5 qmid6 qmid7 VDD 0 cnt8

* Ring started from a state with three edges
Xthree_osc en en_b ring_rst pthree0 pthree1 pthree2 pthree3 pthree4 pthree5 pthree6 pthree7 pthree8 pthree9 pthree10 pthree11 pthree12 pthree13 pthree14 sthree VDD 0 osc
Xthree_read_p0 pthree0 phthree0 en en_b en VDD VDD 0 rdbuf
Xthree_read_p1 pthree1 phthree1 en en_b 0 en_b VDD 0 rdbuf
Xthree_read_p2 pthree2 phthree2 en en_b en VDD VDD 0 rdbuf
Xthree_read_p3 pthree3 phthree3 en en_b 0 en_b VDD 0 rdbuf
Xthree_read_p4 pthree4 phthree4 en en_b en VDD VDD 0 rdbuf
Xthree_read_p5 pthree5 phthree5 en en_b 0 en_b VDD 0 rdbuf
Xthree_read_p6 pthree6 phthree6 en en_b en VDD VDD 0 rdbuf
Xthree_read_p7 pthree7 phthree7 en en_b 0 en_b VDD 0 rdbuf
Xthree_read_p8 pthree8 phthree8 en en_b en VDD VDD 0 rdbuf
Xthree_read_p9 pthree9 phthree9 en en_b 0 en_b VDD 0 rdbuf
Xthree_read_p10 pthree10 phthree10 en en_b en VDD VDD 0 rdbuf
Xthree_read_p11 pthree11 phthree11 en en_b 0 en_b VDD 0 rdbuf
Xthree_read_p12 pthree12 phthree12 en en_b en VDD VDD 0 rdbuf
Xthree_read_p13 pthree13 phthree13 en en_b 0 en_b VDD 0 rdbuf
Xthree_read_p14 pthree14 phthree14 en en_b en VDD VDD 0 rdbuf
Xthree_read_s sthree sbthree en en_b en VDD VDD 0 rdbuf
Xthree_load_s three_nc_sb sbthree VDD 0 sg13g2_inv_1
Xthree_count sthree qthree0 qthree1 qthree2 qthree3 qthree4 qthree5 qthree6 qthree7 VDD 0 cnt8
.ic v(pmid0)={vdd/2} v(pmid1)={vdd/2} v(pmid2)={vdd/2} v(pmid3)={vdd/2} v(pmid4)={vdd/2} v(pmid5)={vdd/2} v(pmid6)={vdd/2} v(pmid7)={vdd/2} v(pmid8)={vdd/2} v(pmid9)={vdd/2} v(pmid10)={vdd/2} v(pmid11)={vdd/2} v(pmid12)={vdd/2} v(pmid13)={vdd/2} v(pmid14)={vdd/2}
.ic v(pthree0)=0 v(pthree1)={vdd} v(pthree2)=0 v(pthree3)={vdd} v(pthree4)=0 v(pthree5)=0 v(pthree6)={vdd} v(pthree7)=0 v(pthree8)={vdd} v(pthree9)=0 v(pthree10)=0 v(pthree11)={vdd} v(pthree12)=0 v(pthree13)={vdd} v(pthree14)=0

.control
set num_threads=1
save v(sbmid) v(sbthree) v(pmid0) v(pmid1) v(pmid2) v(pmid3) v(pmid4) v(pmid5) v(pmid6) v(pmid7) v(pmid8) v(pmid9) v(pmid10) v(pmid11) v(pmid12) v(pmid13) v(pmid14) v(pthree0) v(pthree1) v(pthree2) v(pthree3) v(pthree4) v(pthree5) v(pthree6) v(pthree7) v(pthree8) v(pthree9) v(pthree10) v(pthree11) v(pthree12) v(pthree13) v(pthree14)
* Start from zero volts, because the operating point of the held ring and latches fails to converge when cold
tran 1p 46.2n 0 5p uic
let vh = vdd_c / 2

* Count the edges in each ring from one edge's half lap against the period of p0
foreach ring mid three
  meas tran t_start when v(p{$ring}0)=$&vh rise=1 td=5.5n
  meas tran t_period when v(p{$ring}0)=$&vh rise=1 td=$&t_start
  let t_last = t_start
  foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 0
    meas tran t_next when v(p{$ring}$n)=$&vh cross=1 td=$&t_last
    let t_last = t_next
  end
  let edges = 2 * (t_last - t_start) / (t_period - t_start)
  let period_ps = (t_period - t_start) * 1e12
  echo ring $ring period $&period_ps ps
  echo edges = $&edges
end

* Read sb before and after each set
compose before values 9.5n 17.5n 25.6n 33.8n 42.1n
compose after values 13.3n 21.3n 29.4n 37.6n 45.9n
let sets_with_s_high = 0
let worst_after_set = 0
let k = 0
while k lt 5
  let before_at = before[k]
  let after_at = after[k]
  meas tran sb_before find v(sbmid) at=$&before_at
  meas tran sb_after find v(sbmid) at=$&after_at
  echo set $&k sb before $&sb_before V after $&sb_after V
  if sb_before gt vh
    let sets_with_s_high = sets_with_s_high + 1
  end
  if sb_after gt worst_after_set
    let worst_after_set = sb_after
  end
  let k = k + 1
end
echo sets_with_s_high = $&sets_with_s_high
echo sb_after_set_v = $&worst_after_set
.endc
.end
