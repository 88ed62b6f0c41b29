kind  tdcsmp
drive x1
