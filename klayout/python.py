# Print the interpreter that KLayout embeds, for the Makefile's venv.

import sys

print("%s/bin/python%d.%d" % (sys.base_prefix, sys.version_info[0], sys.version_info[1]))
