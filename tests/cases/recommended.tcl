# Recommended wire model
# Written by scripts/study_wires.tcl (make recommend) from `make recommend` on eight ngspice workers, every ngspice run taken from a result cache that runs of the same decks had filled in the three hours before, on commit 9665fc5, 2026-12-21.
# The held-out gate recomputes the three hashes and fails when one differs.

set model krylov
set order converged
set share 0.1
set c2 0.518006
set run {`make recommend` on eight ngspice workers, every ngspice run taken from a result cache that runs of the same decks had filled in the three hours before, on commit 9665fc5, 2026-12-21}
set training_sha256 56eb29c3cd4146f92d0ee46938263a7dabed888a3dc2438223136742ca5cb423
set held_out_sha256 5504674cc1bb9c68e52917825df60652aa2a637c28af7339e00675419ada7021
set ranges_sha256 f8bbb931dd3ffa9051a276910d62049bf4264ba3afdef91f8d50fdae71a2f8a5
