"""Deliberate test faults: each makes a damaged copy of something the product checks, for the cases a
check must fail. Nothing under zith/ imports them; the tests import them as `from faults import ...`
(tests/conftest.py puts tests/ on the path).

    layouts           a layout copy: a space squeezed, a contact removed, a node cut, labels swapped, ...
    netlists          a CDL copy: a device narrower, two inputs exchanged
    lvs_copies        the fixed list of damaged copies an LVS is judged by on one cell
    liberty_entries   a Liberty copy: a table scaled, swapped, transposed, a sense flipped, ...
    kit_equivalents   a copy of a cell's data with its kit-built equivalent wired wrong
    loop_lists        a copy of a block's loop list with one loop-closing pin left out

Every public function's docstring opens with "Deliberate test fault" (tests/test_00_front_faults.py).
"""
