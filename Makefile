# lysramp build

PYTHON ?= python3
export PYTHON

.PHONY: all tables rtl layout test signoff clean

all: tables rtl layout

include $(wildcard mk/*.mk)

clean:
	rm -rf build
