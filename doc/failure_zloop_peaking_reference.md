# Z2 loop's peaking taken inside the servo's loop

The loop testbench took the rise of 1/(1 - g) against its value at 1 kHz, the sweep's first point.
With the DC servo in, the servo's slow loop (unity gain at a few hundred hertz) feeds vout back into
z2, so g at 1 kHz is lower than in band, and the figure read 1.81, 0.96 and 2.99 dB at tt, ss_cold
and ff_hot against the peaking_zloop row's 1 dB (CI run of commit 1f6cdfd, extracted core), where it
had read 0 dB without the servo.

The figure now takes its reference at 10 kHz, ten times the servo's slow unity-gain budget and well
below the excitation, and looks for a rise above it from there up. On the same run's loop tables it
reads 0.0004, 0 and 0.009 dB. The margin below unity is still taken over the whole sweep.
