Layout script errors that KLayout hid
=====================================

A run of ``layout/chopota.py`` that raised its own check (``raise SystemExit(...)`` on a gate
stub that ran into a chopper strip) left the previous GDS in place and exited with status 0, so
the DRC run and the extraction that followed judged the old layout.

Cause
-----

``klayout -zz -r`` catches SystemExit with a message and returns 0. An uncaught RuntimeError,
``sys.exit(3)`` and ``os._exit(2)`` each gave a non-zero status in the same test.

Fix
---

The script raises RuntimeError for its own checks, so ``make layout`` stops. Make deletes a
GDS that a failed recipe may have left (``.DELETE_ON_ERROR``).
