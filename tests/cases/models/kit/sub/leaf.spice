.param leaf = 3
