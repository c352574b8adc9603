PYTHON ?= python3
CONFIG := signoff/hoaser.toml
CORNER ?= tt

.PHONY: all setup channel test lane logic driver comp bias detector strobe div2 tree final cmos limits plots signoff clean

all: channel test

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

channel: build/channel/channel.spice

build/channel/channel.spice: hoaser/channel.py
	mkdir -p build/channel
	$(PYTHON) -m hoaser.channel $@

test: setup channel
	$(PYTHON) -m pytest -q tests

lane: setup channel
	signoff sim $(CONFIG) $@ --corner $(CORNER)

logic: setup
	signoff sim $(CONFIG) $@

driver comp bias detector strobe div2 tree final cmos limits: channel
	signoff sim $(CONFIG) $@ --corner $(CORNER)

plots:
	$(PYTHON) -m hoaser.channel --plot doc/channel.png

signoff: channel
	signoff run $(CONFIG)

clean:
	rm -rf build spec
