# Weak hold switch closing first at the 0 degree edge

## What was seen
In manual mode the single hold switch closed at the 0 degree edge onto vout near its negative peak, with the hold capacitor still at the level of the previous 90 degree edge. vout stepped by 53.8 mV (thd testbench at tt, code 16, lag 97 degrees) and by 35.7 mV at ss_cold (lag 112 degrees), both at the 0 degree edge.

The first fix tried a weak path (a small transmission gate and a resistor) closing at the 0 degree edge, with the main switch closing a fixed delay later. In a scratch testbench of out_buf, the S/H, the comparator and the drivers at tt, driven by an ideal 200 mV sine at 90 degrees lag, the steps were:

| weak path | main switch delay | largest step |
|---|---|---|
| 30 kohm | 200 and 400 ns | 14.6 mV |
| 100 kohm | 200 ns | 11.9 mV |
| 100 kohm | 400 ns | 6.2 mV |

## Cause
The weak path starts with the full difference of about 200 mV across it, so its current is that difference over its resistance. out_buf's output resistance is near 3.5 kohm at these time constants, which gave 7 mV at 100 kohm and 15.5 mV at 30 kohm at the weak path's closing. A larger resistance tracks vout too slowly, and the main switch then closes on the weak path's tracking error (12.6 mV at 100 kohm and 200 ns). None of the values tried met 2 mV for both steps within the 1.57 us of the tracking quadrant.

## Fix
The weak path now closes at the 270 degree edge with the strobe, when vout and the held level are equal at 90 degrees lag, so its starting difference is 2 A sin(lag - 90) instead of A. With that path at 120 kohm and the switch closing about 170 ns after the 0 degree edge, the thd testbench read 1.85 mV at tt (lag 97 degrees) but 5.07 mV at ss_cold (lag 112 degrees), where the switch closed on the weak path's tracking error of the falling output. A firm path of 30 kohm now closes at the 0 degree edge between the two, and the soft path is 200 kohm (Operation section of the datasheet).

The figures in this note are schematic, from `signoff sim` runs of the thd testbench and of scratch testbenches that are not committed, on commit d2278a8 with the cells changed as described.
