# Design failures

Each note here records one failure met while the blocks and benches were designed, with its cause and its fix or the
reason it stays open. Every figure in these notes comes from a simulation of the schematic (the transistor netlists of
circuits/ with their estimated wire loads) in the bench and at the corner that the note names, or from the model (the
real-number SystemVerilog model in Icarus) where the note says so. None comes from an extracted layout.
