* Gated-off ring leakage

.csparam vdd_c={vdd}

* Supply the ring on its own source
Vdd vdd 0 {vdd}
Vosc vdd_osc 0 {vdd}

* Reset the ring, run it for 1.5 ns, then gate it off
Vrst rst_src 0 PWL(0 {vdd} 2n {vdd} 2.04n 0)
Ven en_src 0 PWL(0 0 2.5n 0 2.54n {vdd} 4n {vdd} 4.04n 0)
Venb en_b_src 0 PWL(0 {vdd} 2.5n {vdd} 2.54n 0 4n 0 4.04n {vdd})
Xdrive_rst ring_rst rst_src vdd 0 sg13g2_buf_2
Xdrive_en en en_src vdd 0 sg13g2_buf_2
Xdrive_en_b en_b en_b_src vdd 0 sg13g2_buf_2

Xosc en en_b ring_rst p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 s vdd_osc 0 osc

* Read every node and the trigger output
Xread_p0 p0 read_p0 en en_b en vdd vdd 0 rdbuf
Xload_p0 load_p0 read_p0 vdd 0 sg13g2_inv_1
Xread_p1 p1 read_p1 en en_b 0 en_b vdd 0 rdbuf
Xload_p1 load_p1 read_p1 vdd 0 sg13g2_inv_1
Xread_p2 p2 read_p2 en en_b en vdd vdd 0 rdbuf
Xload_p2 load_p2 read_p2 vdd 0 sg13g2_inv_1
Xread_p3 p3 read_p3 en en_b 0 en_b vdd 0 rdbuf
Xload_p3 load_p3 read_p3 vdd 0 sg13g2_inv_1
Xread_p4 p4 read_p4 en en_b en vdd vdd 0 rdbuf
Xload_p4 load_p4 read_p4 vdd 0 sg13g2_inv_1
Xread_p5 p5 read_p5 en en_b 0 en_b vdd 0 rdbuf
Xload_p5 load_p5 read_p5 vdd 0 sg13g2_inv_1
Xread_p6 p6 read_p6 en en_b en vdd vdd 0 rdbuf
Xload_p6 load_p6 read_p6 vdd 0 sg13g2_inv_1
Xread_p7 p7 read_p7 en en_b 0 en_b vdd 0 rdbuf
Xload_p7 load_p7 read_p7 vdd 0 sg13g2_inv_1
Xread_p8 p8 read_p8 en en_b en vdd vdd 0 rdbuf
Xload_p8 load_p8 read_p8 vdd 0 sg13g2_inv_1
Xread_p9 p9 read_p9 en en_b 0 en_b vdd 0 rdbuf
Xload_p9 load_p9 read_p9 vdd 0 sg13g2_inv_1
Xread_p10 p10 read_p10 en en_b en vdd vdd 0 rdbuf
Xload_p10 load_p10 read_p10 vdd 0 sg13g2_inv_1
Xread_p11 p11 read_p11 en en_b 0 en_b vdd 0 rdbuf
Xload_p11 load_p11 read_p11 vdd 0 sg13g2_inv_1
Xread_p12 p12 read_p12 en en_b en vdd vdd 0 rdbuf
Xload_p12 load_p12 read_p12 vdd 0 sg13g2_inv_1
Xread_p13 p13 read_p13 en en_b 0 en_b vdd 0 rdbuf
Xload_p13 load_p13 read_p13 vdd 0 sg13g2_inv_1
Xread_p14 p14 read_p14 en en_b en vdd vdd 0 rdbuf
Xload_p14 load_p14 read_p14 vdd 0 sg13g2_inv_1
Xread_s s read_s en en_b en vdd vdd 0 rdbuf
Xload_s load_s read_s vdd 0 sg13g2_inv_1

* Load s with the counter's first clock input
Cclock s 0 5f

.control
set num_threads=1
save i(vosc)
* Start from zero volts, because the operating point of the held ring and latches fails to converge when cold
tran 1p 60n 0 5p uic

* Average the ring supply current well after the gate closes
meas tran supply avg i(vosc) from=40n to=60n
let ring_na = abs(supply) * 1e9
echo ring_na = $&ring_na
.endc

.end
