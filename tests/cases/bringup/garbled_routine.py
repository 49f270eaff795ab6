#!/usr/bin/env python3
# ============================================================================================
# garbled_routine.py: a routine that reads STATUS, then sends a garbled request
# ============================================================================================
import os
import sys

replies, requests = (int(fd) for fd in sys.argv[2].split(","))
os.write(requests, b"read 0x08\n")
print(os.read(replies, 64).decode().strip())
os.write(requests, b"read 0x8 please\n")
sys.exit(0)
