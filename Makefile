# lysramp build

PYTHON ?= python3
export PYTHON

.PHONY: all tables rtl test signoff clean

all: tables rtl

include $(wildcard mk/*.mk)

clean:
	rm -rf build
