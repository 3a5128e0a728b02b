cell probe
sites 4
column A 0
rowline B 1
