Recorded attempts
=================

A row of signoff/pending may stand at a release only when analysis and three recorded attempts show it out of
reach. Each such row has one file here, named after the row's item (for example ``pedestal.rst``), with the
analysis and, for each attempt, the change that was tried, the run that measured it (command, form, commit) and
the figure it gave. The row's reason in signoff/pending then gives the best figure.

No row has reached this stage yet.
