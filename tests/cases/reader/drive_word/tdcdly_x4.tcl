kind  tdcdly
drive x4
