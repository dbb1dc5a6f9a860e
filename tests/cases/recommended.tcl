# Recommended wire model
# Written by scripts/study_wires.tcl (make recommend) from a trial.
# The held-out gate recomputes the three hashes and fails when one differs.

set model krylov
set order 4
set c2 0.51801
set run {a trial}
set training_sha256 56eb29c3cd4146f92d0ee46938263a7dabed888a3dc2438223136742ca5cb423
set held_out_sha256 5504674cc1bb9c68e52917825df60652aa2a637c28af7339e00675419ada7021
set ranges_sha256 f8bbb931dd3ffa9051a276910d62049bf4264ba3afdef91f8d50fdae71a2f8a5
