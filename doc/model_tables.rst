================================== ============== ====== ==================
figure                             extracted cell model  allowed difference
================================== ============== ====== ==================
gain at code 0 (dB)                13.61          13.61  0.5
gain at code 1 (dB)                14.90          14.90  0.5
gain at code 2 (dB)                16.39          16.39  0.5
gain at code 3 (dB)                18.21          18.21  0.5
gain at code 4 (dB)                20.48          20.48  0.5
gain at code 5 (dB)                23.59          23.59  0.5
gain at code 6 (dB)                28.44          28.44  0.5
gain at code 7 (dB)                40.50          40.50  0.5
unity-gain frequency, code 7 (MHz) 88.30          88.34  10 %
transconductance at code 0 (uS)    601.3          601.3  5 %
transconductance at code 1 (uS)    612.0          612.0  5 %
transconductance at code 2 (uS)    622.9          622.9  5 %
transconductance at code 3 (uS)    634.4          634.4  5 %
transconductance at code 4 (uS)    646.1          646.1  5 %
transconductance at code 5 (uS)    658.3          658.3  5 %
transconductance at code 6 (uS)    671.0          671.0  5 %
transconductance at code 7 (uS)    684.1          684.1  5 %
input noise at 1 MHz (nV/rtHz)     17.31          17.31  10 %
input noise at 1 kHz (nV/rtHz)     232.9          232.9  10 %
supply current (uA)                99.51          99.51  5 %
lowest input common mode (V)       0.7668         0.7686 0.02
highest input common mode (V)      0.9516         0.9507 0.02
================================== ============== ====== ==================
