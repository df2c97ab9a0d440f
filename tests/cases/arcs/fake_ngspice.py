import sys

# stands in for ngspice: prints a recorded log and exits 0
sys.stdout.write(open(sys.argv[1]).read())
