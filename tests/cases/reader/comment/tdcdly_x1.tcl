# tdc delay
kind  tdcdly
drive x1
