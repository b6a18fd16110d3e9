"""DANAIF: 401.5 MHz active-inductor band-pass filter on sky130A."""
