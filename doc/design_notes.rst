Design notes
============

Each note is a design failure met while building the macro, with its cause and the fix. Figures name the run that gave them. All come from schematics with estimated wire loads.

Schematic netlisting stopped with status 10
-------------------------------------------
``make netlists`` stopped on trim_core and amp_output although xschem wrote both netlists. xschem 3.4.7 exits with status 10, and prints nothing, when a schematic pin's direction differs from its symbol's, and both schematics used iopin for pins that the symbols declare as inputs or outputs. The pins are now ipin, opin and iopin as the symbols say, and the build still fails on any non-zero status.

Charge hold released in a temperature sweep
-------------------------------------------
The first residual bench swept temperature with ``dc temp``, and from 20 C upward both floating gates read 0 V, so the trim vanished and the offset returned to the injected 15 mV. In a DC sweep ngspice hands the swept value to B-sources as ``time``, and fg_store holds its charge only while ``time <= 0``. The bench now takes a fresh operating point at each temperature (``option temp`` then ``op``), which leaves fg_store unchanged.

Bias start-up stayed at zero current
------------------------------------
The first start-up of bias_gen sensed vbp through a PMOS mirror against a weak pull-down. During the supply ramp the mirror's subthreshold leakage beat the pull-down, so the start-up latch settled as started while the loop was still off, at both ramps at tt. The start-up now senses a node that a small MIM capacitor and a leaking PMOS hold high, which only the conducting loop can pull low, so it has no second stable state (startup bench, settle_us 1.4 us at tt, 1.7 us at cold).

Bias current moved 9 % over the supply range
--------------------------------------------
With 2u/2u NMOS mirror devices in the beta multiplier the current changed 9 % from 3.0 to 3.6 V, because the loop amplifies the NMOS drain-voltage mismatch. 2u/8u NMOS units bring it to 2.4 %, and a separate branch into a 2u/2u diode keeps vbn right for 2u/2u consumers.

Level shifter slow at cold
--------------------------
With 1 um pull-downs level_up took 19 ns at the cold corner, because an hv NMOS with 1.08 V on its gate barely overcomes the cross-coupled PMOS. 4 um pull-downs against 0.5u/1u PMOS give 1.4 ns (levelup bench, cold).

A comparison read as a redirect
-------------------------------
In an ngspice ``.control`` block, ``let`` takes ``>`` as an output redirect, so the first settling test of the start-up bench silently compared nothing. The benches use ``gt`` and ``lt``.

Unity-gain bandwidth short at slow
----------------------------------
With a 10 uA tail and 30 uA in the output stage, the follower reached 4.78 MHz at slow against 5 MHz (loop bench with bias_gen, worst trim state), 5.9 MHz at tt. The input pair runs in weak inversion, so gm1 follows the tail current. The tail is now 12 uA and the output stage 36 uA, which keeps the second pole ahead of the higher bandwidth. The loop bench then gives 5.38 MHz at slow, 6.6 MHz at tt and a worst phase margin of 68.7 deg at fast, and the trim sensitivity falls from 58 to 53 mV/V at tt (trim bench).
