# Deliberate test bug: the default target copies built LEF into lef/, the
# fault of the design review's R4. test_make.py must find it.

all: signoff

signoff:
	cp build/lef/*.lef lef/
	signoff run signoff/ipc.toml
