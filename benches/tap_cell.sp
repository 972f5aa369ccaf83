* tap_cell placeholder
