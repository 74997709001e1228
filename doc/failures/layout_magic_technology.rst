Magic loaded another kit's technology
=====================================

The first ``layout`` target took the Magic start-up file from $(PDK). The environment of this
machine sets PDK to sky130A, which overrides the Makefile's default, so Magic loaded the sky130A
technology, stopped at the first IHP device generator and still exited 0. The GDS files of an
earlier run stayed in build/gds, and sign-off judged those.

Fix: the target names the ihp-sg13g2 start-up file directly, deletes the GDS files before Magic
runs, and fails when Magic's log holds an error or a GDS file is missing or empty.
