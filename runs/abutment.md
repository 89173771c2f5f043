# DRC of abutted cores

Made by `make abutment`: the kit's KLayout deck on build/gds/pixel_array.gds.

| pass | violations | rules |
|---|---|---|
| back | 0 | none |
| front | 0 | none |
