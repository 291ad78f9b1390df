Design review
=============

The plan was reviewed twice by reading, before and after the first landing. The first review's
eleven findings and what answers each are kept in docs/review.md. The second review's cases that
held for the plan are entered here.

.. list-table:: Second review
   :header-rows: 1

   * - Case
     - Severity
     - Fix
     - Test or run
   * - A crossing at 70% of the swing can leave both switches of a pair off at ss_cold (gate high
       1.08 V, switch Vgs about 0.6 V), or pull the tail below the 0.25 V that the source and
       cascode need, and no row measured it.
     - high
     - The driver's last stage is asymmetric (wide PMOS, narrow NMOS), so gp and gn cross at
       about 90% of the swing at tt. The tail itself is now bound: the project row tail_minimum
       needs the lowest LSB and MSB tail during the step sequence to stay at or above 0.25 V.
     - steps bench, tail_min_v at every corner; driver bench, cross_pct_lsb and cross_pct_msb
