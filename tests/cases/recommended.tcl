# Recommended wire model
# Written by scripts/study_wires.tcl (make recommend) from `make recommend` on six ngspice workers, on commit 22c91e2, 2026-12-21.
# The held-out gate recomputes the three hashes and fails when one differs,
# or when the convergence share differs from the wire models' own.

set model krylov
set order converged
set share 0.1
set c2 0.759307
set run {`make recommend` on six ngspice workers, on commit 22c91e2, 2026-12-21}
set training_sha256 68df795e6aa454dab48e5d4560846b753d55cb94e245ec3dbed0ab7532d0d1c4
set held_out_sha256 9ee6d16b6bdd5ba21964967e4c90fd18b66fedf8ee6587f1a05b41c8e6e3dbbb
set ranges_sha256 f8bbb931dd3ffa9051a276910d62049bf4264ba3afdef91f8d50fdae71a2f8a5
