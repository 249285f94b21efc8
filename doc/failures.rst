Design failures
===============

Each note gives what failed, why, and what was done about it. The runs are schematic runs at the
corner named.

Tailless segment current spreads 2.4 to 1 over corners
------------------------------------------------------

The plan budgeted I_seg at 0.9, 1.1 and 1.35 mA (slow, typical, fast), a spread of 1.5. With the
MUX gate pulled to the supply, the current of a given device at the low output level spreads
about 2.4 to 1 between the fast and the slow corner (``benches/driver.sp``). A device sized for
0.9 mA at slow draws about 2.1 mA at fast, where the low level falls into triode and the
single-ended impedance drops to about 30 ohm.

The first cut sizes the MUX device (2.4 um by 0.4 um) for a low-side impedance of at least
40 ohm at the fast corner. That gives I_seg of 0.40, 0.64 and 0.96 mA, and near-end swings of
251, 388 and 555 mVppd. The typical lane has margin, but the far-end eye at the slow corner is at
risk against its 50 mVppd row. The segment current needs a control that tracks the corner, such
as a regulated high level for the pulses (the paper's fine-tuning bias). That is open and listed
in ``signoff/pending``.

The pull-up does not lift the low-side impedance
------------------------------------------------

The plan expected the calibrated pull-up to keep the MUX devices saturated and the impedance
inside 40 to 60 ohm. In the SG13G2 models the MUX device's saturation voltage is 0.63 to 0.70 V
with its gate at the supply, and the pull-up PMOS on the high side is already below its own
saturation voltage at every code above 0 (V_SD under 0.13 V against about 0.17 V). The low-side
pull-up's own conductance cancels most of what it gains in MUX output resistance
(``benches/pullup_sweep.sp``, typical, slow and fast). The first cut runs at pu_code 0, where
the low check of the replica already passes at every corner, and the loop has nothing to do. This
stays open with the segment current above.

One reference fraction cannot serve every corner
------------------------------------------------

ref_high is an rppd divider at 0.945 of the supply. No single fraction both passes code 0 at the
slow corner and fails before the high-side impedance drops under 40 ohm at the fast corner. The
chosen value protects at typical, is conservative at slow (4.6 mV of margin at code 0) and does
not protect at fast. Open with the two notes above.

Channel ladder too slow to simulate
-----------------------------------

The first ladder had 5 ps sections with every loss branch in every section, about 51,000 unknowns.
It took 326 s for 30 ns of channel alone. The sections are now 4 ps and the skin and dielectric
branches are lumped once every eight sections, which took 14 s for 20 ns. Lumping every 16
sections put the periodic-loading notch at 7.8 GHz, inside the band of interest, so the group is
eight (notch at 15.6 GHz). ngspice also kept every node vector of the ladder, about 10 GB, so
every deck that includes the channel saves only the nodes it measures.

Symbol pins declared as inputs stopped the netlister
----------------------------------------------------

xschem exited with code 10 when a symbol's pins were ``dir=in`` while the schematic used
``iopin``. Every symbol pin is ``dir=inout``.
