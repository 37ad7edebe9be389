# Conversion benches start the back end awake

Seen: with EN at the pin and the back end reset by EN low, a conversion bench whose operating point has EN high left the synchronizer, the clock gate's latch and the wake-up counter unknown in Icarus for the whole run, so CODE and VALID never became known.

Cause: those flops are reset only by EN low, and EN is high from the first instant of these benches. A real part at power-up takes EN low first; the benches start from an operating point where the converter has been awake for long.

Fix: the d_cosim wrapper (rtl/backend_cosim.sv), built with -DAWAKE for the conversion, scan and trim benches, forces the synchronizer, the clock gate's latch, the wake-up counter and boost_done to their awake state for the first nanosecond and then releases them, before the first clock edge. The synchronous RST_N still clears the pipeline in the first cycle, so the codes come with the same latency as before. The wake and power_down benches take the wrapper built without it (build/rtl/backend_cosim_wake.vvp), and the product RTL has no such switch.
