kind  tdcdly
drive
