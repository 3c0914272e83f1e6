#!/bin/bash
# A met1 square 0.07 um beside a met1 shape (spacing rule 0.14 um): both DRC checks must FAIL.
source "$(dirname "$0")/neg_common.sh"
damage met1_close "$MAG"
for c in prep drc_magic drc_klayout; do run $c; done
expect_fail drc_magic 'met1\.2'
expect_fail drc_klayout 'm1\.2'
exit $bad
