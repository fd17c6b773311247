"""Sign-off wrappers: Magic DRC/extraction, KLayout DRC deck, netgen LVS, pin checks."""
