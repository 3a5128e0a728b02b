cell fill_x1
sites 1
