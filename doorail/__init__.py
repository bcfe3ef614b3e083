"""doorail: benches, measurements and model fitting for the doorail clock generator."""
