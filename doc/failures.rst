Design failures
===============

Each entry is a failure met while designing, with its cause and the fix.
Figures are from the schematic at tt unless the entry says otherwise.

Bench reference source wired backwards
--------------------------------------

The first whole-chain run of the conv bench gave -3 dB at 60 GHz and 4 mA
peaks in the push-push units. The bench's iref source pushed its 100 uA into
the reference PMOS gate instead of pulling it out, and a 0 V source held that
gate at ground, so iref was zero and the bias bank was off. The core then ran
on whatever the LO drove through the VBE-mirror line. The source now sinks
100 uA from a diode-connected hv PMOS, and the pin current is checked at
100 uA in the power bench.

Push-push units above the peak current rule
-------------------------------------------

With 6 push-push units a side and 100 pH balun halves, the LO drove 8 mA of
mixing current, 2.8 mA peak in one unit against the 1.5 mA rule and near the
kit's 3 mA model limit. The LO balun gave about 1.3 of voltage step-up into
bases that conduct for a narrow part of the cycle. The push-push pair went to
8 units a side and the balun halves to 40 pH, which gives 1.0 to 1.3 mA
peaks at tt. Gain moved little (13.1 dB at 3.8 mA of mixing current against
14.1 dB at 8 mA) because the RF pair's re flattens the gain at high current.

Common-mode resonance near 2LO at the RF bases
----------------------------------------------

The leak bench first gave -49 to -37 dBm over 10 mismatch samples at tt, with
4 mA of 2LO common-mode current in the RF bases. The two shunt inductors and
the balun's secondary halves were only loosely coupled, so common mode saw
about 60 pH against some 160 fF of base capacitance, a resonance near
51 GHz, just under 2LO. The shunt inductor became one centre-tapped inductor
with its halves coupled at 0.8, and the balun's halves were coupled at 0.8
too, which leaves about 7 pH for common mode. The worst sample improved by
1.4 dB and the common-mode current fell to 2.5 mA.

2LO leakage from the tuning line
--------------------------------

After the fix above the worst of 10 samples at tt was still -38.1 dBm
(sample 10). The 60 pH tuning line raised the 2LO swing on e_rf, and that
swing drives common-mode current through the RF pair's base-emitter
capacitance, which mismatch turns into a differential signal that the input
network carries to rf_in. Sample 10 gave -35.4 dBm with 100 pH, -40.7 dBm
with 30 pH, -42.2 dBm with 15 pH and -44.4 dBm with 10 pH and 40 pH LO
balun halves. The line is now 10 pH, and the LO balun halves 40 pH.
