# Avert

PYTHON ?= python3
CONFIG := signoff/avert.toml

.PHONY: all packages logic test check loop loop-whole fll bench clean

all: logic

# Pinned Python packages, installed again only when requirements.txt changes
PACKAGES := build/python-packages.stamp

packages: $(PACKAGES)

$(PACKAGES): requirements.txt
	@echo "installing the pinned Python packages"
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

# Logic: d_cosim library, lint, gate-level netlist
logic:
	$(MAKE) -C logic cosim lint synth

# Measurement code and logic smoke bench
test: packages logic
	$(PYTHON) -m pytest -q tests
	$(MAKE) -C logic test

# Tests, then sign-off of every configuration
check: packages test
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; signoff run $$config || status=1; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# Closed loop at tt, with the lock transient drawn into doc/
loop: packages logic
	signoff sim $(CONFIG) loop --corner tt
	cp build/signoff/avert.sim.loop/spec/loop/tt/lock_transient.png doc/lock_transient.png

# Whole transistor loop at tt for 1.5 us (hours; outside CI)
loop-whole: logic
	signoff sim $(CONFIG) loop_whole --corner tt

# Transistor FLL at tt from 1.5 % off (about 25 minutes; outside CI)
fll: logic
	signoff sim $(CONFIG) fll --corner tt

# One block bench at one corner: make bench NAME=divider CORNER=slow
bench:
	signoff sim $(CONFIG) $(NAME) --corner $(or $(CORNER),tt)

clean:
	rm -rf build
