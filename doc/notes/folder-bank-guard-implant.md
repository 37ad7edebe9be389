# Folder bank guard ring: implant at the corners

## Failure

Each outer corner of the folder bank's guard ring broke psd.5a, the psdm enclosure of tap
(0.125 um): four markers, at (-46.945, 106.6), (-46.945, 139.09), (46.945, 106.6) and
(46.945, 139.09). The sign-off run of signoff/folder_bank.toml passed, because the kit's
KLayout and Magic decks do not check nsd.5a or psd.5a; tools/implant_check.py finds the
same four markers in the layout drawn before the fix.

## Cause

The side walls' tap and psdm stopped at the centre lines of the top and bottom strips.
The wall's outer corner then stood 0.145 um past the strip's tap end, where the strip's
psdm reaches only 0.125 um, so 0.02 um of the wall's end had no psdm beyond it.

## Fix

The side walls run through the corners: tap 0.145 um and psdm 0.27 um past the strips'
centre lines (layout/folder_bank.py), so the tap's outline is a plain ring with 0.125 um
of psdm round every edge. The area (14,003 um2) and Magic's extraction of the bank are
unchanged, and `signoff run signoff/folder_bank.toml` passes. `make layout-rules` runs
tools/implant_check.py on the bank in `make test` and finds no marker.
