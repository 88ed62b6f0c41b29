kind  {tdcdly
drive x1
