"""The column's reference model: every bit an edge-triggered flip-flop behind
its clock and data muxes, as the counter bit is drawn (K = S ? SCK : CK,
D = S ? SI : ~Q; Q takes D on each rising K), clocked through the column's
ripple (bit i's CK/CKN are bit i-1's QN/Q, its SI bit i-1's Q).

It follows every rising edge of every bit's K, including those a change of
S makes: the mux output K jumps from one clock to the other, and where the
old clock was low and the new one high, the bit captures.  Hence the
column's protocol for changing modes:

* to shift (S rises) while SCK is low: K falls or stays, never rises;
* to count (S falls) while SCK is high: K keeps 1 (bit i-1 holds 0, its QN
  is 1) or falls; with SCK low instead, every bit i > 0 above a bit that
  holds 0 would capture -- after a clear to 0, all of them.

The bit's own datasheet protocol (S changes while CK = SCK = 0) cannot hold
in a ripple column, whose bit i > 0 has the previous bit's QN for its CK.

States are 0/1 per bit or None (unknown: the column powers up anywhere;
an edge the model cannot decide leaves its bit unknown).  `swapped` models
a column whose bits have S and SN exchanged (they count when S = 1).
"""
from __future__ import annotations


class Column:
    def __init__(self, bits: int, swapped: bool = False):
        self.n = bits
        self.swapped = swapped
        self.q: list = [None] * bits
        self.sig = {"S": None, "SI": None, "CK": 0, "SCK": 0}

    def _shift_mode(self):
        s = self.sig["S"]
        if s is None:
            return None
        return bool(s) != self.swapped

    def _k(self, i: int, q: list):
        """Bit i's mux output K: SCK in shift mode, its CK otherwise."""
        shift = self._shift_mode()
        sck = self.sig["SCK"]
        if i == 0:
            ck = self.sig["CK"]
        else:
            ck = None if q[i - 1] is None else 1 - q[i - 1]     # CK of bit i is QN of bit i-1
        if shift is None:
            return sck if sck == ck else None
        return sck if shift else ck

    def _d(self, i: int, q: list):
        shift = self._shift_mode()
        si = self.sig["SI"] if i == 0 else q[i - 1]
        nq = None if q[i] is None else 1 - q[i]
        if shift is None:
            return si if si == nq else None
        return si if shift else nq

    def set(self, name: str, value: int) -> None:
        """Change one input and let every edge it makes ripple through."""
        old_k = [self._k(i, self.q) for i in range(self.n)]
        self.sig[name] = value
        self._settle(old_k)

    def _settle(self, old_k: list) -> None:
        while True:
            q = self.q
            new_k = [self._k(i, q) for i in range(self.n)]
            edges = []
            for i in range(self.n):
                a, b = old_k[i], new_k[i]
                if a == 0 and b == 1:
                    edges.append((i, True))
                elif a != b and (a is None or b is None) and a != 1 and b != 0:
                    edges.append((i, False))        # maybe an edge
            if not edges:
                return
            nxt = list(q)
            for i, sure in edges:
                d = self._d(i, q)                   # every capture reads the old state
                nxt[i] = d if sure or d == q[i] else None
            old_k = new_k
            self.q = nxt

    def pulse(self, clock: str) -> None:
        self.set(clock, 1)
        self.set(clock, 0)

    def word(self):
        if any(v is None for v in self.q):
            return None
        return sum(v << i for i, v in enumerate(self.q))
