# Quarter taps of the ring off by 0.1 LSB

Seen: with four equal ring segments between neighbouring folders, the taps at one and three quarters crossed about 0.1 LSB away from ideal.

Cause: the folder outputs compress towards the top of each fold, so the linear interpolation between two folders pulls the outer taps towards the folder crossings. Changing the total ring resistance from 0.57 to 2.1 kOhm hardly moved it.

Fix: graded segments, 1.06 kOhm next to each folder and 0.88 kOhm in the middle. The error fell to 0.027 LSB at tt (folder_bank bench, schematic), and 0.016 LSB rms over the whole static chain (offset bench, tt, nominal devices).
