# Recommended wire model
# Written by scripts/study_wires.tcl (make recommend) from `make recommend` on two ngspice workers, reading a result cache filled by earlier runs of the same decks, on commit 1bda9a1, 2026-12-21.
# The held-out gate recomputes the hashes of the seed lists, the range
# constants and the generated nets, and fails when one differs or when
# the convergence share differs from the wire models' own.

set model krylov
set order converged
set share 0.1
set c2 0.759307
set run {`make recommend` on two ngspice workers, reading a result cache filled by earlier runs of the same decks, on commit 1bda9a1, 2026-12-21}
set training_sha256 68df795e6aa454dab48e5d4560846b753d55cb94e245ec3dbed0ab7532d0d1c4
set held_out_sha256 9ee6d16b6bdd5ba21964967e4c90fd18b66fedf8ee6587f1a05b41c8e6e3dbbb
set ranges_sha256 f8bbb931dd3ffa9051a276910d62049bf4264ba3afdef91f8d50fdae71a2f8a5
set training_nets_sha256 9dbc71bc3b1a9ecc1ebbbd4307db850a3712023a16e2f2fbb364ed2d2c25ef6d
set held_out_nets_sha256 2cd9915caa918fb72a606b4089aecfe7d1496873238dafe2b8fa6d2d774a2447
