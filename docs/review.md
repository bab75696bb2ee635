# Review table

The design review table, both rounds, is kept in `doc/design_review.rst`.
