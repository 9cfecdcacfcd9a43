cd /var/tmp/signoff-y/project && /opt/signoff/bin/signoff run signoff/vibra.toml --only =spec --out build/signoff/vibra/faults/logic_fault/run -j 2 --seed 0 --items=logic_failures
