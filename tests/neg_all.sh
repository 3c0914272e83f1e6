#!/bin/bash
# Run every negative test on one built cell:  tests/neg_all.sh LIB CELL
T=$(dirname "$0")
rc=0
for t in neg_prep neg_drc neg_lvs neg_rc; do "$T/$t.sh" "$@" || rc=1; done
exit $rc
