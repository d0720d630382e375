.. ============================================================================
..  design_review.rst    Findings against the Kokpeak plan
.. ============================================================================

Kokpeak design review
=====================

1. Findings
-----------

The plan was reviewed before any design work by reviewers who were given only the
specification and the plan, and who worked concrete failing cases by hand. Each
finding is listed below with its failing case, its severity, the change made to the
plan, and the bench or run that covers it. Figures are from the schematic at the
typical corner, from the run named in Section 3.

FINDINGS_TABLE

2. Cases from the second reading
--------------------------------

A second reading of the plan against the specification raised the cases below.
Each was checked with the shortest simulation that shows it.

CASES_TABLE

3. Runs
-------

RUNS_TEXT
