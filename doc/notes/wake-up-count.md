# Wake-up count

The back end holds VALID low and CODE at 0 for WAKE_CYCLES counts of the gated clock, which starts on cycle 3 after EN rises, so VALID and the first real code come on cycle WAKE_CYCLES + 3. BOOST runs from EN's rise to cycle BOOST_CYCLES + 2.

We took the count from the wake bench at ss_cold, where the bias lines land last (NPRE 91 ns after EN, bias_wake bench), with BOOST_CYCLES = 9:

| WAKE_CYCLES | VALID on cycle | wake_up_cycles | Clock gate |
|---|---|---|---|
| 9 | 12 | 13 (a code 2 LSB off on cycle 12) | comparators evaluating while EN is low |
| 10 | 13 | 13 | comparators in reset while EN is low |
| 11 | 14 | 14 | comparators evaluating |
| 13 | 16 | 16 | comparators evaluating |

The code on cycle 12 with a count of 9 is the sample of cycle 10, taken while BOOST is still high. A count of 10 is the least that passed, and 12 adds two cycles. The clock gate's state while EN is low does not change the wake-up (the bias lines are the slow part), and the runs at 9, 11 and 13 were made before it changed.

BOOST_CYCLES then went from 9 to 10. BOOST lasts from EN to cycle BOOST_CYCLES + 2, so 100 to 110 ns with 9, by EN's phase, against NPRE landing at 91 ns at ss_cold. With BOOST released at 90 ns the bias_wake bench's fine signals took 174 ns to settle at ss_cold, and with the 110 ns that 10 cycles give at least they settle at 103 ns. With WAKE_CYCLES = 12 and BOOST_CYCLES = 10 the wake bench gives VALID and every code within 1 LSB from cycle 15 at tt, ss_hot, ss_cold and ff_hot, five cycles inside the bound of 20.
