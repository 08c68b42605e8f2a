mine = [p for p in polygons]
