"""A block: arrays joined by named nets, netlisted as one subcircuit over its arrays' own."""

from dataclasses import dataclass, field


class BlockError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    cell: object
    nets: dict


@dataclass
class Block:
    """`pins` gives each port's LEF direction and use, such as {"VDD": ("INOUT", "POWER")}, and `ring`
    the port that the block's outer p+ ring is tied to, if it has one. `options` holds choices that its
    floorplan reads, such as which row an array stands in."""

    name: str
    ports: list
    instances: list
    pins: dict = field(default_factory=dict)
    ring: str = ""
    options: dict = field(default_factory=dict)

    def __post_init__(self):
        names = [instance.name for instance in self.instances]
        if len(set(names)) != len(names):
            raise BlockError(f"{self.name}: an instance name is used twice in {names}")
        cells = {}
        for instance in self.instances:
            known = cells.setdefault(instance.cell.name, instance.cell)
            if known is not instance.cell and known != instance.cell:
                raise BlockError(f"{self.name}: two different cells are named {instance.cell.name}")
            missing = [port for port in instance.cell.ports if port not in instance.nets]
            extra = [port for port in instance.nets if port not in instance.cell.ports]
            if missing or extra:
                raise BlockError(f"{self.name}: instance {instance.name} of {instance.cell.name} "
                                 f"leaves {missing} open and names {extra}, which are not ports")
        if self.pins and list(self.pins) != list(self.ports):
            raise BlockError(f"{self.name}: pins {list(self.pins)} are not the ports {self.ports} in order")
        if self.ring and self.ring not in self.ports:
            raise BlockError(f"{self.name}: the outer ring's net {self.ring} is not a port")
        used = {net for instance in self.instances for net in instance.nets.values()}
        for port in self.ports:
            if port not in used:
                raise BlockError(f"{self.name}: port {port} reaches no instance")

    def cells(self):
        return list({instance.cell.name: instance.cell for instance in self.instances}.values())

    def rename(self, name):
        """Give the block, and every array named after it, a name of its own, so that one layout or signoff
        run can hold several sizings of one block (opamp_pair of a block renamed v1 becomes v1_pair)."""
        for cell in self.cells():
            cell.name = name + cell.name.removeprefix(self.name)
        self.name = name
