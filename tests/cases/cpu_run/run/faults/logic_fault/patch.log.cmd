cd /var/tmp/signoff-y/project && patch -p1 --batch --forward -i tests/faults/logic_fault.patch
