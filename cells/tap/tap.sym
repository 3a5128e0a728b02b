cell tap
sites 1
ties
