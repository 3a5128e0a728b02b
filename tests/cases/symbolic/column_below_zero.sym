cell probe
sites 4
column A -1
