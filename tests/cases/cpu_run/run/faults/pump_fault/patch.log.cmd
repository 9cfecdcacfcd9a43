cd /var/tmp/signoff-x/project && patch -p1 --batch --forward -i tests/faults/pump_fault.patch
