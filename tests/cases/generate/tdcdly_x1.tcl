kind  tdcdly
drive x1
drive x1
