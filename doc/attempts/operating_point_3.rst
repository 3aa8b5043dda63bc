operating_point, attempt 3
==========================

Rows
   As attempt 1.

Change
   A bisection on single operating points of the loop bench deck at both cold corners: all 43
   rppd units as linear resistors at once, the trim DAC taken out, a 0.11 uA bleed into the DAC's
   SUM node, the DAC unit gates at VSSA, the sign switches on a fixed 2.5 V gate, and ideal sources
   holding groups of nodes at their fallback values. None of these went into the design.

Figure reached
   Linear resistors cleared no point. Taking the DAC out cleared the points at source common mode
   0 and 0.2 V at both cold corners but not those at 1.0 to 3.0 V, and the bleed or the grounded
   unit gates each cleared one more point. Holding the bias outputs, the tail and tracking lines,
   or the first-stage outputs cleared a point. No figure at either cold corner. The design notes
   keep the findings, among them the DAC's floating SUM at trim code 0.
