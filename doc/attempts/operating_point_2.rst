operating_point, attempt 2
==========================

Rows
   As attempt 1.

Change
   Ideal resistors in place of one group of rppd units at a time (input, feedback, zero-nulling),
   nodesets at the levels read from a start-up transient, and a converged operating point at 27 C
   as the start for -40 C. Also as a diagnosis on single operating points at ff_3v6_m40c.

Figure reached
   Single points converged with one group of ideal resistors, others did not. The nodesets and
   the warm start changed nothing at ff_3v6_m40c. No figure at either cold corner.
