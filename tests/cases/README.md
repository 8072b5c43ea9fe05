# Check cases

The cases are faulty layouts and reports on which `python -m retrack.check` must fail. The GDS cases are never committed. They are generated at test time by `markers.py`, which plants one fault in a copy of a freshly built cell and writes the result into the pytest temporary folder, with a copy of the placement report in the `reports` folder beside it. A marker planted by a case is added to what that report asks for, so the case fails on the judgement of the marker and not on the count. `truncated.placement.json` is a real placement report of fe_load_pair that is cut off in the middle of a key.
