kind  dcostage
drive x1
