Noise operating point by transient fallback
===========================================

The first sign-off run noted that the noise bench's operating point converged only through
ngspice's transient fallback, after gmin and source stepping had failed, so a node could have
been left floating or unsettled.

Cause: the sense inputs are held only by the subthreshold pseudo-resistors (and the bench's
``gmin=1e-15``), so the DC problem of the static channel is nearly singular. Removing the trim
bank or the latch also let it converge, which points at the extra junctions on the sense inputs.
A node set on the latch outputs did not help.

Fix: the noise bench sets ``.nodeset`` on CIP, CIM, VOP and VON at 1.2 V. The operating point
now converges by gmin stepping at tt, ss and ff (85 C), and the estimate at ss and 85 C moved
from 136.53 to 136.30 zF/√Hz.
