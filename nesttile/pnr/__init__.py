"""Place-and-route checks of the library (OpenROAD)."""
