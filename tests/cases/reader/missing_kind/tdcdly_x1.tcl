drive x1
