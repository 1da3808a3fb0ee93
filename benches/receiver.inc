.include spice/trim_logic.spice
.include benches/receiver_sources.inc
