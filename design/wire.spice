* Top-level wire on one metal as a pi: half its capacitance at each end, the bar's inductance and
* the metal's resistance between them
* The defaults are TopMetal2: sheet resistance (typical and maximum) with its temperature
* coefficient from 27 C (SG13G2 Process Specification, section 2.13) and thickness (section 2.16).
* Section 2.17 gives no capacitance from TopMetal2 to the substrate, so carea (F/m^2) and cfringe
* (F/m along each edge) are the kit's Magic extraction rules (ihp-sg13g2-extract.tech, nominal
* style), which extract the drawn blocks.
.subckt wire a b vss len=100u w=5u rsh=11m rsh_max=14.5m tc=3.8e-3 t=3u carea=3.233e-6 cfringe=31.175e-12

* sheet resistance follows the kit's resistor corner as in design/inductor2.spice: rppd reads
* 234, 260 and 286 ohm/sq where the metal reads its minimum, target and maximum
.param sheet = {rsh + (rsh_max - rsh) * (rsh_rppd - 260) / 26}

* area under the wire and both long edges; the ends land on a block or a coil
.param cwire = {carea * len * w + 2 * cfringe * len}

* straight bar of rectangular section (Grover)
.param lbar = {2e-7 * len * (ln(2 * len / (w + t)) + 0.5 + 0.2235 * (w + t) / len)}

c1 a vss {cwire / 2}
l1 a mid {lbar}
* tc1 is taken from tnom, 27 C, the kit's reference; noisy at the circuit temperature
r1 mid b {sheet * len / w} tc1={tc}
c2 b vss {cwire / 2}

.ends wire
