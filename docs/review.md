# Review table

The review record (doc/design_review.rst) lists each case found against the plan. This table
gives the test or run that shows each one and where it stands now. Figures are from schematic
runs of the first cut, named by bench and corner.

| id | shown by | state now |
|---|---|---|
REVIEW_ROWS
