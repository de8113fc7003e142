from dataclasses import asdict, dataclass

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
MIN_FINGER_UM = 0.3
GRID_UM = 0.01


class DeviceError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    """A kit MOSFET drawn as fingers of one width, the unit that tables, netlists and layouts share."""
    device: str
    l_um: float
    finger_w_um: float
    fingers: int

    def __post_init__(self):
        if self.device not in DEVICES:
            raise DeviceError(f"unknown device '{self.device}'")
        if int(self.fingers) != self.fingers or self.fingers < 1:
            raise DeviceError(f"{self.device}: finger count {self.fingers!r} must be a whole number")
        if self.finger_w_um < MIN_FINGER_UM - 1e-9:
            raise DeviceError(f"{self.device}: finger width {self.finger_w_um:.3f} um is under "
                              f"{MIN_FINGER_UM} um")
        if abs(self.finger_w_um / GRID_UM - round(self.finger_w_um / GRID_UM)) > 1e-6:
            raise DeviceError(f"{self.device}: finger width {self.finger_w_um:.4f} um is off the 10 nm grid")
        if self.l_um <= 0:
            raise DeviceError(f"{self.device}: length {self.l_um!r} must be positive")

    @property
    def w_um(self):
        return round(self.finger_w_um * self.fingers, 4)

    @property
    def area_um2(self):
        return self.w_um * self.l_um

    def record(self):
        return dict(asdict(self), w_um=self.w_um)

    def times(self, count):
        return Device(self.device, self.l_um, self.finger_w_um, self.fingers * count)

    def nearest(self, table, quantity, *, vgs, vds, vsb=0.0):
        """A table quantity for the whole device, read at the nearest finger width and at a length
        held inside the grid, for estimates where the device's own geometry is off the grid."""
        finger = min(table.axes["finger_w"], key=lambda value: abs(value - self.finger_w_um * 1e-6))
        length = min(max(self.l_um * 1e-6, table.axes["l"][0]), table.axes["l"][-1])
        return table.lookup(quantity, vgs=vgs, vds=vds, vsb=vsb, l=length, finger_w=finger) * self.w_um * 1e-6 / finger
