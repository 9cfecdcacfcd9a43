cd /var/tmp/signoff-x/project && /opt/signoff/bin/signoff run signoff/vibra.toml --only =spec --out build/signoff/vibra/faults/pump_fault/run -j 2 --seed 0 --items=pump_offset
