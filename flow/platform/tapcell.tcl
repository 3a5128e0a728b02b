# Every row cell ties its own wells, so taps only need to be present, not dense
cut_rows
tapcell -tapcell_master $::env(TAP_CELL_NAME) -distance $::env(TAP_DISTANCE)
