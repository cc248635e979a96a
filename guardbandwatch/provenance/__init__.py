"""What moved, and why: provenance of every library and run, and the causes of what moved.

    record.py       the provenance record: built in one place, written into every Liberty header,
                    baseline and run (params.json), read back
    causes.py       compare REF NEW with causes: provenance differences first, then the moved arcs
                    grouped by the differences that explain them; same inputs and moved numbers is
                    its own verdict, "unexplained"
    sensitivity.py  how far each class of table values moves under one simulator change at a time
"""
