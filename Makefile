CONFIG := signoff/sonrise.toml
CORNER := tt
BENCHES := startup regulation capability switch reenable clock comparison ratio model agreement

.PHONY: check test signoff lock sim $(BENCHES)

check: test signoff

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

lock:
	signoff lock

sim: startup

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)
