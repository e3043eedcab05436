Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and read only the
specification, the locked limits and the plan. Each finding below was worked as a failing case in
numbers. Later reviews of changes to the architecture are added as rows with their own prefix. The last
column names the test or run that covers the finding; where that run comes with a later part, it names
the part, and the part stands in the pending list of signoff.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
