PYTHON ?= python3
CONFIG := signoff/hoaser.toml
CORNER ?= tt
MODEL_RUN := build/signoff/hoaser.sim.model/spec/model/tt/model_run.json

.PHONY: all setup channel test lane model logic driver comp bias detector strobe div2 tree final cmos limits monitor plots model-plots signoff clean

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

model: setup channel
	signoff sim $(CONFIG) $@ --corner $(CORNER)

logic: setup
	signoff sim $(CONFIG) $@

driver comp bias detector strobe div2 tree final cmos limits monitor: channel
	signoff sim $(CONFIG) $@ --corner $(CORNER)

plots:
	$(PYTHON) -m hoaser.channel --plot doc/channel.png

# bathtub and training trace from the model bench's run at tt
model-plots: setup channel
	signoff sim $(CONFIG) model --corner tt
	$(PYTHON) -m model.plots $(MODEL_RUN) doc

signoff: channel
	signoff run $(CONFIG)

clean:
	rm -rf build spec
