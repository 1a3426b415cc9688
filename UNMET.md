# Figures not yet met

One list for the whole project; `.ci/run` prints it. A figure leaves this table when it is met and tested.

| figure | wanted | measured | issue |
|---|---|---|---|
