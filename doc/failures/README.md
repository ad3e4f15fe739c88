# Design failures

Each note here records one failure met while the blocks and benches were designed, with its cause and its fix or the
reason it stays open. Each figure comes from a simulation in the bench and at the corner that the note names. A note
says where a figure comes from the extracted ring (the drawn ring of layout/ring.py, capacitance only, with the other
blocks on their schematics), from the model (the real-number SystemVerilog model in Icarus) or from the jitter budget,
which is an estimate. Otherwise the figure comes from the schematic, the transistor netlists of circuits/ with their
estimated wire loads, and for the ring before it was drawn.
