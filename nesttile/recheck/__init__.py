"""Independent re-check of the Liberty files (own decks, own measurements):
see nesttile.recheck.bench."""
