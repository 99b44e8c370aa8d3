CONFIG := signoff/sonrise.toml
CORNER := tt
BENCHES := startup regulation capability switch reenable clock comparison ratio model agreement

.PHONY: check test layout picture signoff lock sim crossings disabled_state $(BENCHES)

check: layout test signoff

test:
	python3 -m pytest -q tests

# Every configuration in signoff/ is run whole; only PASS or OPEN lets CI pass.
signoff:
	@mkdir -p build
	@for config in signoff/*.toml; do \
	  case "$$config" in *.limits.toml) continue ;; esac; \
	  signoff run "$$config" | tee build/signoff.$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff.$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || exit 1; \
	done

# Magic stays silent on a failing script, so the GDS is removed first and checked after.
layout:
	@mkdir -p build/layout
	@rm -f build/layout/pump.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/pump.tcl \
	  < /dev/null > build/layout/pump.log 2>&1
	@test -s build/layout/pump.gds || { tail -n 20 build/layout/pump.log; exit 1; }

lock:
	signoff lock

# layout/pump.png is generated from the drawn pump by layout/picture.py
picture: layout
	klayout -zz -r layout/picture.py

# Each block's shortest bench at every crossing corner, four runs at a time. Not part of CI;
# doc/crossings.rst records the results.
CROSSINGS := ss_hot_low ff_cold_high ff_hot_low ss_passives_high ff_passives_low
CROSSING_BENCHES := clock switch limiter limiter_loop comparison ratio

crossings: layout
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo $$bench $$corner; done; done | \
	  xargs -P 4 -n 2 sh -c 'signoff sim crossings/crossings.toml $$0 --corner $$1 --samples 0 \
	    --out build/crossings/$$0.$$1 > build/crossings/$$0.$$1.log 2>&1; echo "$$0 $$1: exit $$?"'
	@grep -h "^row" build/crossings/*.log

# The states that a short and a long disable leave, at the three corners with the schematic
# pump, two runs at a time, each about 15 minutes. Not part of CI. The bench is named in a configuration written under
# build/ rather than in signoff/sonrise.toml, so that signoff run never runs it.
DISABLED_CORNERS := tt ss_cold ff_hot

disabled_state:
	@mkdir -p build/disabled_state
	@printf 'include = "signoff/sonrise.toml"\n\n[[bench]]\nname = "disable_long"\ndeck = "benches/disable_long.sp"\nminutes = 60\n' \
	  > build/disabled_state/config.toml
	@for corner in $(DISABLED_CORNERS); do echo $$corner; done | \
	  xargs -P 2 -n 1 sh -c 'signoff sim build/disabled_state/config.toml disable_long --corner $$0 --schematic \
	    --samples 0 --out build/disabled_state/$$0 > build/disabled_state/$$0.log 2>&1; echo "$$0: exit $$?"'
	@for corner in $(DISABLED_CORNERS); do echo "$$corner"; \
	  grep -h -E "^(short|long)_" build/disabled_state/$$corner/spec/disable_long/*/run.log; done

sim: startup

$(BENCHES): layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)
