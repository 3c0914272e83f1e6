#!/bin/bash
# The kit-copy XOR must catch copies: a kit hd cell renamed as ours, and a kit cell mirrored (MY) and
# renamed, each written into build/_neg/xor/; tests/xor_kit.py must FAIL on each.  SEED (printed)
# picks the kit cells among the hd cells that carry areaid.standardc, so a failure can be replayed.
set -u
REPO=$(cd "$(dirname "$0")/.." && pwd)
D=$REPO/build/_neg/xor; rm -rf "$D"; mkdir -p "$D"
KIT=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
SEED=${SEED:-$(date +%s)}; echo "SEED=$SEED"
"$PYTHON_EXE" - "$KIT" "$D" "$SEED" <<'PY' || exit 2
import random, sys
import klayout.db as kdb
kit, d, seed = sys.argv[1], sys.argv[2], int(sys.argv[3])
src = kdb.Layout(); src.read(kit)
li = src.find_layer(81, 4)
names = sorted(c.name for c in src.each_cell()
               if "__" in c.name and not kdb.Region(c.begin_shapes_rec(li)).is_empty())
rng = random.Random(seed)
for tag, rot in (("copy", kdb.Trans.R0), ("mirror", kdb.Trans.M90)):
    name = rng.choice(names)
    out = kdb.Layout(); out.dbu = src.dbu
    c = out.create_cell(f"fira_hd272__{tag}_of_kit")
    k = out.create_cell(name); k.copy_tree(src.cell(name))
    b = kdb.Region(src.cell(name).begin_shapes_rec(li)).bbox()
    t = kdb.Trans(rot, 0, 0); p = t * b
    c.insert(kdb.CellInstArray(k.cell_index(), kdb.Trans(-p.left, -p.bottom) * t))
    c.flatten(-1, True)
    out.write(f"{d}/{tag}.gds")
    print(f"{tag}: {name}")
PY
bad=0
for tag in copy mirror; do
    if "$PYTHON_EXE" "$REPO/tests/xor_kit.py" "$D/$tag.gds" --kit "$KIT" > "$D/$tag.log" 2>&1; then
        echo "MISS xor_kit passed the $tag"; bad=1
    else echo "ok   xor_kit caught the $tag: $(tail -n 1 "$D/$tag.log")"; fi
done
exit $bad
