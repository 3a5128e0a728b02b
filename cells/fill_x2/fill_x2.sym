cell fill_x2
sites 2
