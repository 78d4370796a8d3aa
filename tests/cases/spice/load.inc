C1 out 0 10f
