cell fill_x4
sites 4
