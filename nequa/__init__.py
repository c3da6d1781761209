"""NEQUA: Node-Event Qcrit Uncertainty Analysis of ASAP7 standard cells."""
