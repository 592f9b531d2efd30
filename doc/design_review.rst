.. ----------------------------------------------------------------------------
.. design_review.rst  Review findings of the Invicol plan
.. ----------------------------------------------------------------------------

=======================
Invicol design review
=======================

1 Scope
=======

The plan was reviewed against the specification before design work by
reviewers with no part in it, who worked concrete cases through it at the
worst corners. A second reading of the plan added R14. Each finding below
gives the failing case, its severity, the fix taken into the design and the
bench or test that covers it in CI. The results column is that of the CI run
named in section 3.

2 Findings
==========

The table lists every finding with the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
RESULTS_TABLE

3 Results
=========

RESULTS_TEXT
