# Husaro for developers

## 1 Locked specification

The corners and limits of the channel and the sampling cell are locked in ../shared/lock, beside the work tree. They are copied into the work tree with the following command, run from its top.

```
rsync -rl --exclude pending ../shared/lock/ .
```

The copied signoff/NAME.limits.toml files must stay equal to the lock, and each configuration includes the one of its own name. The lock also holds a pending list, which is not copied. The project's signoff/pending may only drop or narrow the locked rows, and may add only rows whose reason starts with "tool:". `signoff lock` compares the work tree with the lock.

## 2 One signoff run

A single configuration is run on a fresh build as follows. Its report is written to build/signoff/NAME/report.json, beside the script, command line and log of each tool.

```
make layout
signoff run signoff/primitives.toml
```

`make signoff-primitives` does the same and keeps the printed output in build/signoff/primitives.log. While a cell is being drawn, `signoff run signoff/primitives.toml --only drc,lvs -v` runs only some checks, and such a run is never a sign-off.

## 3 CI

CI runs `bash .ci/run` with CI=true in a fresh clone. The script installs what is missing, builds a virtual environment in build/venv, runs `make -k check`, prints signoff/pending and ends with a summary line. It fails when a test fails, when pytest collects no test, or when a signoff run ends in anything but SIGNOFF PASS or SIGNOFF OPEN. The same run is repeated locally with an empty home folder.

```
HOME=$(mktemp -d) CI=true bash .ci/run
```
