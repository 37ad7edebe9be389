# Preamp tail at 32 mV of margin at ss_cold

Seen: with lvt inputs at L=0.35, the tail of the bottom preamp had 32 mV of VDS - VDSAT at ss, 1.71 V, -40 C with the input at 0.65 V.

Cause: the lvt VGS there is 0.565 V, which leaves the tail 85 mV against a VDSAT of about 50 mV.

Fix: inputs at L=0.5 (18 mV less VGS at the same W/L) and tails of W=300 L=0.5 in weak inversion (VDSAT about 45 mV). The margin is now 51.8 mV at ss_cold and 68.8 mV at tt, 1.71 V, -40 C (preamp bench, schematic).
