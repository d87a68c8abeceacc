* Count and phase boundary bench

* Train of 15 segments of three windows, freezing the ring at every raw step of a period
.param train_segments = 15
.param train_first_phase = 0
.include $ROOT/benches/boundary.inc
.end
