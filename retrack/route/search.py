# ----------------------------------------------------------------------------
# search.py   A* search on the layered routing grid
# ----------------------------------------------------------------------------
import heapq


def shortest(shape, horizontal, edges, vias, sources, targets, via_cost):
    """Cheapest node path from any source to the nearest target, or None.

    Nodes are integers (k * nx + i) * ny + j. edges[k] and vias[k] are flat
    lists of booleans. Ties are broken by the node number, so the result does
    not depend on set order.
    """
    layers, nx, ny = shape
    plane = nx * ny
    targets = set(targets)
    if not sources or not targets:
        return None
    rows = [(target % plane) // ny for target in targets]
    columns = [target % ny for target in targets]
    low_i, high_i = min(rows), max(rows)
    low_j, high_j = min(columns), max(columns)

    def guess(node):
        i, j = divmod(node % plane, ny)
        return max(low_i - i, 0, i - high_i) + max(low_j - j, 0, j - high_j)

    cost = {}
    parent = {}
    heap = []
    for node in sorted(set(sources)):
        cost[node] = 0
        parent[node] = None
        estimate = guess(node)
        heap.append((estimate, estimate, node))
    heapq.heapify(heap)
    done = set()

    while heap:
        _, _, node = heapq.heappop(heap)
        if node in done:
            continue
        if node in targets:
            path = [node]
            while parent[path[-1]] is not None:
                path.append(parent[path[-1]])
            return path[::-1]
        done.add(node)
        spent = cost[node]
        k, rest = divmod(node, plane)
        i, j = divmod(rest, ny)

        # moves along the preferred direction, then vias
        moves = []
        if horizontal[k]:
            row = edges[k]
            if i > 0 and row[(i - 1) * ny + j]:
                moves.append((node - ny, 1))
            if i < nx - 1 and row[i * ny + j]:
                moves.append((node + ny, 1))
        else:
            column = edges[k]
            if j > 0 and column[i * (ny - 1) + j - 1]:
                moves.append((node - 1, 1))
            if j < ny - 1 and column[i * (ny - 1) + j]:
                moves.append((node + 1, 1))
        if k < layers - 1 and vias[k][rest]:
            moves.append((node + plane, via_cost))
        if k > 0 and vias[k - 1][rest]:
            moves.append((node - plane, via_cost))

        for neighbour, step in moves:
            total = spent + step
            if neighbour not in done and total < cost.get(neighbour, total + 1):
                cost[neighbour] = total
                parent[neighbour] = node
                estimate = guess(neighbour)
                heapq.heappush(heap, (total + estimate, estimate, neighbour))
    return None
