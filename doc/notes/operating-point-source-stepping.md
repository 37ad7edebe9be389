# Operating point of the static chain needs a homotopy

Seen: every operating point of the static chain started dynamic gmin stepping, in the preamp, offset and trim benches alike. In the preamp bench at tt the operating point took 369 Newton iterations. Plain Newton from the initial guess did not converge even with itl1 = 2000.

Cause: we cut the circuit down until it converged. The bias cell alone converges in 15 iterations, and one preamp with an ideal tail bias voltage in 8. The bias cell driving a single preamp pair with its res_high_po loads does not converge, while the same pair with an ideal tail current, or with its drains on VDD, does. Plain Newton fails only on the bias loop together with the loaded pair, and we did not trace it to a single model expression. The compatibility mode plays no part here, since the operating point fails the same way without `ngbehavior=hsa`.

Fix: the preamp, offset and trim benches set `noopiter gminsteps=0`, so ngspice goes straight to source stepping. It reaches the same operating point (the preamp outputs, the folder outputs and `npre` agree to 7 digits at tt).

| Operating point at tt | gmin stepping | source stepping |
|---|---|---|
| preamp bench | 369 iterations | 139 iterations |
| offset bench, nominal devices | 351 iterations | about 150 iterations |
| trim bench, 85 C, 1.71 V | about 400 iterations | about 335 iterations |

The tail margins at 1.71 V and -40 C moved by up to 0.07 mV with the change, which is within the Newton tolerance. In the trim bench at tt, 85 C, 1.89 V one bisection step came out the other way, so the first transition moved from 0.949 to 0.941 LSB and the full-scale error from 0.109 to 0.117 LSB (folder bank extracted). If source stepping ever fails at a corner, the analysis fails and the bench reports it.
