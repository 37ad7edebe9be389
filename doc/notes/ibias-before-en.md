# IBIAS before EN

With EN low the IBIAS node carries the input diode and the gates of the boost's IBIAS copies, which are held on IBIAS while EN is low so that BOOST finds them charged (bias-boost-ibias-charge.md). If IBIAS comes up late, the boost starts from a PTRIM feed without its gate charge.

We ran the bias_wake deck at ss_cold, mid code, with two changes: IBIAS stepped from 0 to 20 uA in 0.2 ns, and EN, BOOST, the run and its measures moved 1 us later, so that IBIAS rises 1 us and 200 ns before EN. Both runs give the same settling as IBIAS on from the operating point: NPRE 91.1 ns and the fine signals 102.8 ns after EN. Shorter leads were not run, so the datasheet asks for IBIAS 200 ns before EN. The modified deck is not kept in the repository.
