# Design notes

Design failures met while building leira-pump, each with its cause and its fix. Figures name
the run that made them; every figure here is from the schematic (transistors with estimated
wire loads), since nothing is drawn yet.
