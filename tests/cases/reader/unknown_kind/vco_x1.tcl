kind  vco
drive x1
