* the routed trim logic in place of its d_cosim view
.include build/flow/trim_logic.spice
.include benches/receiver_sources.inc
