Second review of the plan: cases that held
==========================================

Cases from the second review of the plan ("Cases from a second review of the plan"),
each checked by the shortest run that shows it, or by arithmetic where the part is not
built. The first review's findings are in the project's "Review table".

Case 1: playback searches only near the model's offset
------------------------------------------------------
Held, by reasoning (playback is not built). With the alpha sign inverted, the model's
worst offset lies where the edges do not overlap; seven offsets around it never reach the
true worst. Rule for verify/: playback sweeps a fixed offset range that covers the whole
overlap of both edges, chosen without the model's offset, then refines around the ngspice
extreme. Pending row ``acxpi:verify:offset-search``.

Case 2: which 50 % crossing counts
----------------------------------
Held, by reasoning (coupled/ and ``pair.sp`` are not built). A plain root search and a
``.meas`` with RISE=1 both take the first crossing, so a worst delay taken that way is too
small where the aggressor pushes the victim back through 50 %. Rule: the worst delay uses
the victim's last 50 % crossing, the best delay its first, in coupled/ and ``pair.sp``
alike, with a test on one waveform that crosses three times. Pending row
``acxpi:coupled:crossing-rule``.

Case 3: junction capacitance in hdll and hd netlists
----------------------------------------------------
Wrong as stated for the kits on this machine: the hd SPICE as shipped gives only ``w`` and
``l`` for every device of the six catalogue cells, with no ``ad``, ``as``, ``pd`` or
``ps``, like the hdll CDL; both are simulated without drain junction area
(``tests/test_kit.py`` names any device that carries one). A related difference does hold:
the hdll CDL gives every device ``sa``, ``sb`` and ``sd`` (the length-of-diffusion stress
parameters), which the hd SPICE lacks, so the models switch that effect on in hdll only.
Both netlists are kept as signoff simulates them. A run of hdll ``inv_8`` with and without
those three parameters (50 ps input, 50 fF, tt, ngspice-45) gave a fall delay of 47.3 ps
against 44.9 ps and a rise delay of 77.0 ps against 86.4 ps. The hdll-versus-hd report
must say so; pending row ``acxpi:report:hdll-vs-hd-glitch``.

Case 4: CI does not play back what the gates name
-------------------------------------------------
Held, by reading the plan (playback is not built). Rule: CI plays back every three-state
disable arc and rebuilds every table, failing when the committed full-study report has no
passing result for that exact table content. Pending row ``acxpi:verify:ci-playback``.

Case 5: no holding resistance for the quiet victim
--------------------------------------------------
Held. hd ``inv_8``, tt: the fitted driver's effective resistance for the falling edge
(delay difference over load difference, 10 ps input, 400 fF to 1 pF) is 397 ohm; its
holding resistance at the low rail, ``driver.hold("low")``, is 189 ohm, and a DC sweep of
the transistors with the output forced 10 and 20 mV off the rail gives 178 ohm
(``tests/test_second_sim.py``). The edge's resistance is about twice the holding one, as
the case says. ``hold(state)`` is built in driver/; its use for the quiet victim and the
quiet aggressor of the noise model is not. Pending row ``acxpi:coupled:hold-resistance``.

Case 6: dropping higher powers of s
-----------------------------------
Held, by a numerical calculation of the case's own circuit (not yet in the project's
code): two equal lines, Rd 200 ohm, R 300 ohm, Cg 150 fF, Cc 200 fF, no receiver, step
aggressor. Time constants 7.5, 27.5, 45 and 165 ps; exact peak 0.263 VDD; truncated
(b1 70 ps, a1 245 ps, a2 14980 ps^2) peak 0.210 VDD; matched to the first three moments
(a1 215 ps, a2 8531 ps^2) peak 0.251 VDD. Rule for coupled/: fit b1, a1 and a2 to the
exact circuit's first three moments, and hold the closed form to a limit well inside
0.03 VDD against ``pi.sp``. Pending row ``acxpi:coupled:noise-moments``.
