# Design review

The review table, with each failing case, its severity, the fix and the bench or run that covers it, is kept in [design_review.rst](design_review.rst), under the name the specification gives it.
