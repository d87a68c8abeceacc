# Design notes

Each note records a failure met while the converter was designed, its cause and its fix.

## Logic and cosimulation

**Logic outputs stayed at zero in d_cosim.** The d_cosim code model delays its outputs by 1 ns unless told otherwise, so a measure taken within 1 ns of an input change read the old value. The convert bench sets `delay=10p` on the model, beside the explicit delays of every bridge.

**Port bits arrived in reverse order.** d_cosim gives the first node of an instance's vector to the most significant bit of the Verilog port. The wrapper keeps one input and one output vector, and the bench lists each vector from its top bit down.

**vlnggen built a library with no name.** vlnggen takes the library's name from the first file ending in `.v` and ignores `.sv` files for that. The Makefile copies the wrapper to `khogro_cosim.v` in the build folder before it calls vlnggen.

**Windows across a sampling edge were never read.** With direct sampling, a 2 ns window that straddles every rising edge of `ref_clk` keeps `done` low at each sampling edge, so no code appeared (second review, case S1). The logic now captures the core on the rising edge of `done` into four registers with a Gray pointer, and converts each capture against the one before.

**Straddling windows raised overrange.** The first capture-based logic still counted low samples of `done` and flagged overrange after three of them, which a train of straddling windows reaches before its first capture crosses the synchroniser. The count now restarts on every capture, and overrange needs a fourth low sample with no capture since.
