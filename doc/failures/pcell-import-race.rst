Layout build broken by a parallel PCell import
==============================================

In the first clean-clone run with the drawn core (commit f6fad25), the build of the planted
fast-pair CMFB fault failed in make layout with FileNotFoundError on /tmp/via_stack_code_pre.py.
The kit's PCell library writes every preprocessed PCell module to one fixed name in the temporary
folder, imports it and deletes it. The two CMFB faults were built at the same time, and each
import deleted files that the other was about to read. signoff counts a failed build as no catch,
so the faults check failed.

Fix: layout/kit.py points Python's temporary folder at a private folder for the import and removes
it afterwards (commit 86de3ef). Both layout scripts then ran at once without an error, and in the
clean-clone runs of 86de3ef and 0854975 both faults were built and caught.
