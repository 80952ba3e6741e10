# Figures not yet met

Each row is a figure or check of an open issue that is not yet met. `.ci/run` prints this file.
No release is cut while a row remains.

| issue | figure or check | state |
|---|---|---|
