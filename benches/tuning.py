import os
for k,v in sorted(os.environ.items()):
    if k.startswith('SIGNOFF'): print(k, v)
