kind  tdcdly
drive x1
delay 4
