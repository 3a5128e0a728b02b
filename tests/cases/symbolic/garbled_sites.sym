cell probe
sites three
