cell probe
sites 4
route A 2B
