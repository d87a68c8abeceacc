* Count and phase boundary bench near L

* Train of 8 segments of three windows, freezing the ring at the 16 raw steps from 28 to 13
* These are the steps around the phase L where the settled count changes, 5 or 6 in the boundary bench.
.param train_segments = 8
.param train_first_phase = 28
.include $ROOT/benches/boundary.inc
.end
