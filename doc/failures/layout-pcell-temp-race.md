# Layout builds: two scripts started together broke each other in the kit's PCell library

Seen: the CI run of commit 3ebd61e (`.ci/run` on a fresh clone) ended SIGNOFF FAIL for
signoff/eucsar.toml on fault 2 alone: its build (`make layout` in the fault's copy) stopped in
layout/bias.py with `FileNotFoundError: '/tmp/via_stack_code_pre.py'`, raised as the kit's
sg13g2_pycell_lib loaded. Every row and the two other faults passed, with the figures of the
run before.

Cause: the kit's PCell library writes each preprocessed PCell module to a file of fixed name in
the temporary folder, loads it and deletes it. Since fault 1 now rebuilds the array's layout
too, fault 1's and fault 2's builds start layout scripts at the same moment, and one script
deleted the file that the other was about to load. The earlier runs were not hit by chance of
timing.

Fix: the Makefile runs each layout script with a temporary folder of its own
(build/tmp/TARGET, through TMPDIR, which the library's tempfile call follows). `make -j 4` of
the four layouts then built them side by side.
