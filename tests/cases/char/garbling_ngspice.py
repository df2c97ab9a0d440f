import sys

# stands in for ngspice in pipe mode: answers each echo, and prints the first delay with a letter in its number
for line in sys.stdin:
    words = line.split()
    if words[:1] == ["echo"]:
        print(" ".join(words[1:]), flush=True)
    elif words[:3] == ["meas", "tran", "d0"]:
        print("d0 = 1.2e-1O targ= 2e-10 trig= 1e-10", flush=True)
    elif words[:1] == ["quit"]:
        break
